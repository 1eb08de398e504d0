# Edge case: the largest rings on each line. The first cell has the largest marking that
# the spiral model allows (four turns) on the gate line and three turns on the drain line;
# the second has the search's largest one-turn ring on the gate line and two turns of the
# widest spacing on the drain line.
name = "edge_large"
kit = "ihp-sg13g2"
port_impedance = 50.0

# the widest finger at the fewest fingers that generate accepts
[[cell]]
gate_left = { spiral = { turns = 4, width = 20.0, spacing = 2.0, diameter = 300.0 } }
gate_right = { spiral = { turns = 4, width = 20.0, spacing = 2.0, diameter = 300.0 } }
drain_left = { spiral = { turns = 3, width = 20.0, spacing = 2.0, diameter = 300.0 } }
drain_right = { spiral = { turns = 3, width = 20.0, spacing = 2.0, diameter = 300.0 } }

[cell.gain]
name = "edge_large_gain1"
device = { width = 30.0, finger = 10.0, length = 0.13 }
coupling = { width = 27.0, length = 27.0 }
bias_resistor = { kind = "rhigh", width = 0.5, length = 6.0 }
bypass = { width = 26.0, length = 26.0 }
damper = { kind = "rppd", width = 10.0, length = 0.5 }

[[cell]]
gate_left = { spiral = { turns = 1, width = 20.0, spacing = 2.0, diameter = 300.0 } }
gate_right = { spiral = { turns = 1, width = 20.0, spacing = 2.0, diameter = 300.0 } }
drain_left = { spiral = { turns = 2, width = 20.0, spacing = 10.0, diameter = 300.0 } }
drain_right = { spiral = { turns = 2, width = 20.0, spacing = 10.0, diameter = 300.0 } }

[cell.gain]
name = "edge_large_gain2"
device = { width = 75.0, finger = 7.5, length = 0.13 }
coupling = { width = 27.0, length = 27.0 }
bias_resistor = { kind = "rhigh", width = 0.5, length = 6.0 }
bypass = { width = 26.0, length = 26.0 }
damper = { kind = "rppd", width = 10.0, length = 0.5 }

[termination]
gate = { kind = "rppd", width = 4.1, length = 0.5 }
drain = { kind = "rppd", width = 5.15, length = 0.5 }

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
