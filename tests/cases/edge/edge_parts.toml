# Edge case: passives at the ends of what the layout draws. The first gain cell has the least MIM
# sides that the kit's PCell draws clean (2.4 um) and the widest damper (about 10 ohm); the second
# has the largest square MIMs (75 um) and the narrowest damper (about 30 ohm). The gate
# termination is the narrowest rppd and the drain termination a 20 um one, and the decoupling
# array has one plate on each side of its damper.
name = "edge_parts"
kit = "ihp-sg13g2"
port_impedance = 50.0

[[cell]]
gate_left = { spiral = { turns = 1, width = 15.0, spacing = 2.0, diameter = 80.34 } }
gate_right = { spiral = { turns = 1, width = 15.0, spacing = 2.0, diameter = 80.34 } }
drain_left = { spiral = { turns = 1, width = 15.0, spacing = 2.0, diameter = 80.34 } }
drain_right = { spiral = { turns = 1, width = 15.0, spacing = 2.0, diameter = 80.34 } }

[cell.gain]
name = "edge_parts_gain1"
device = { width = 15.0, finger = 5.0, length = 0.13 }
coupling = { width = 2.4, length = 2.4 }
bias_resistor = { kind = "rhigh", width = 0.5, length = 6.0 }
bypass = { width = 2.4, length = 2.4 }
damper = { kind = "rppd", width = 19.95, length = 0.5 }

[[cell]]
gate_left = { spiral = { turns = 1, width = 15.0, spacing = 2.0, diameter = 80.34 } }
gate_right = { spiral = { turns = 1, width = 15.0, spacing = 2.0, diameter = 80.34 } }
drain_left = { spiral = { turns = 1, width = 15.0, spacing = 2.0, diameter = 80.34 } }
drain_right = { spiral = { turns = 1, width = 15.0, spacing = 2.0, diameter = 80.34 } }

[cell.gain]
name = "edge_parts_gain2"
device = { width = 15.0, finger = 5.0, length = 0.13 }
coupling = { width = 75.0, length = 75.0 }
bias_resistor = { kind = "rhigh", width = 0.5, length = 6.0 }
bypass = { width = 75.0, length = 75.0 }
damper = { kind = "rppd", width = 6.7, length = 0.5 }

[termination]
gate = { kind = "rppd", width = 0.5, length = 0.5 }
drain = { kind = "rppd", width = 20.0, length = 0.5 }

[bias]
replica = { width = 10.0, finger = 5.0, length = 0.13 }
filter = { width = 26.0, length = 26.0 }
gate_voltage = 0.7
drain_voltage = 1.2
reference_current_ua = 100.0
mirror_ratio = 6

[decoupling]
plate = { width = 20.0, length = 20.0 }
direct = 1
damped = 1
damper = { kind = "rppd", width = 10.0, length = 0.5 }
