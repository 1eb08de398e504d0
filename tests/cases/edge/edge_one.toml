# Edge case: one unit cell, the fewest the description allows, with the smallest rings
# (the one-turn ring of least inductance on the gate line, the smallest marking on the drain
# line), the narrowest gain cell that generate accepts (three 2.5 um fingers) and the
# search's narrowest terminations
name = "edge_one"
kit = "ihp-sg13g2"
port_impedance = 50.0

[[cell]]
gate_left = { spiral = { turns = 1, width = 15.0, spacing = 2.0, diameter = 80.34 } }
gate_right = { spiral = { turns = 1, width = 15.0, spacing = 2.0, diameter = 80.34 } }
drain_left = { spiral = { turns = 2, width = 2.0, spacing = 8.0, diameter = 79.11 } }
drain_right = { spiral = { turns = 2, width = 2.0, spacing = 8.0, diameter = 79.11 } }

[cell.gain]
name = "edge_one_gain"
device = { width = 7.5, finger = 2.5, length = 0.13 }
coupling = { width = 27.0, length = 27.0 }
bias_resistor = { kind = "rhigh", width = 0.5, length = 6.0 }
bypass = { width = 26.0, length = 26.0 }
damper = { kind = "rppd", width = 10.0, length = 0.5 }

[termination]
gate = { kind = "rppd", width = 3.0, length = 0.5 }
drain = { kind = "rppd", width = 3.0, length = 0.5 }

[bias]
replica = { width = 10.0, finger = 5.0, length = 0.13 }
filter = { width = 26.0, length = 26.0 }
gate_voltage = 0.7
drain_voltage = 1.2
reference_current_ua = 100.0
mirror_ratio = 6

[decoupling]
plate = { width = 20.0, length = 20.0 }
direct = 8
damped = 4
damper = { kind = "rppd", width = 10.0, length = 0.5 }
