# Tapered agreement case: each cell 1.1 times wider than the one before it in ten fingers,
# and drain rings that grow with the cell index
name = "agree_tapered"
kit = "ihp-sg13g2"
port_impedance = 50.0

[[cell]]
gate_left = { spiral = { turns = 1, width = 15.0, spacing = 2.0, diameter = 80.34 } }
gate_right = { spiral = { turns = 1, width = 15.0, spacing = 2.0, diameter = 80.34 } }
drain_left = { spiral = { turns = 1, width = 15.0, spacing = 2.0, diameter = 80.34 } }
drain_right = { spiral = { turns = 1, width = 15.0, spacing = 2.0, diameter = 80.34 } }

[cell.gain]
name = "tapered_cascode_w50"
device = { width = 50.0, finger = 5.0 }
coupling = { width = 26.0, length = 26.0 }
bias_resistor = { kind = "rhigh", width = 0.5, length = 6.0 }
bypass = { width = 26.0, length = 26.0 }
damper = { kind = "rppd", width = 10.0, length = 0.5 }

[[cell]]
gate_left = { spiral = { turns = 1, width = 15.0, spacing = 2.0, diameter = 80.34 } }
gate_right = { spiral = { turns = 1, width = 15.0, spacing = 2.0, diameter = 80.34 } }
drain_left = { spiral = { turns = 1, width = 15.0, spacing = 2.0, diameter = 90.0 } }
drain_right = { spiral = { turns = 1, width = 15.0, spacing = 2.0, diameter = 90.0 } }

[cell.gain]
name = "tapered_cascode_w55"
device = { width = 55.0, finger = 5.5 }
coupling = { width = 26.0, length = 26.0 }
bias_resistor = { kind = "rhigh", width = 0.5, length = 6.0 }
bypass = { width = 26.0, length = 26.0 }
damper = { kind = "rppd", width = 10.0, length = 0.5 }

[[cell]]
gate_left = { spiral = { turns = 1, width = 15.0, spacing = 2.0, diameter = 80.34 } }
gate_right = { spiral = { turns = 1, width = 15.0, spacing = 2.0, diameter = 80.34 } }
drain_left = { spiral = { turns = 1, width = 15.0, spacing = 2.0, diameter = 100.0 } }
drain_right = { spiral = { turns = 1, width = 15.0, spacing = 2.0, diameter = 100.0 } }

[cell.gain]
name = "tapered_cascode_w60p5"
device = { width = 60.5, finger = 6.05 }
coupling = { width = 26.0, length = 26.0 }
bias_resistor = { kind = "rhigh", width = 0.5, length = 6.0 }
bypass = { width = 26.0, length = 26.0 }
damper = { kind = "rppd", width = 10.0, length = 0.5 }

[[cell]]
gate_left = { spiral = { turns = 1, width = 15.0, spacing = 2.0, diameter = 80.34 } }
gate_right = { spiral = { turns = 1, width = 15.0, spacing = 2.0, diameter = 80.34 } }
drain_left = { spiral = { turns = 1, width = 15.0, spacing = 2.0, diameter = 110.0 } }
drain_right = { spiral = { turns = 1, width = 15.0, spacing = 2.0, diameter = 110.0 } }

[cell.gain]
name = "tapered_cascode_w66p55"
device = { width = 66.55, finger = 6.655 }
coupling = { width = 26.0, length = 26.0 }
bias_resistor = { kind = "rhigh", width = 0.5, length = 6.0 }
bypass = { width = 26.0, length = 26.0 }
damper = { kind = "rppd", width = 10.0, length = 0.5 }

# About 50 ohm each at the typical corner
[termination]
gate = { kind = "rppd", width = 4.0, length = 0.5 }
drain = { kind = "rppd", width = 4.0, length = 0.5 }

# Two 5 um fingers on 6 times IBIAS put VGB at 0.708 V at the typical corner (bias.size)
[bias]
replica = { width = 10.0, finger = 5.0 }
mirror_ratio = 6
filter = { width = 26.0, length = 26.0 }

# 8 plates straight across VDD and 4 behind about 3 ohm
[decoupling]
plate = { width = 75.0, length = 75.0 }
direct = 8
damped = 4
damper = { kind = "rppd", width = 40.0, length = 0.5 }
