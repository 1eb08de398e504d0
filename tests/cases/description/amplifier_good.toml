# Two-cell amplifier inside every limit
name = "dist_amp_n2"
kit = "ihp-sg13g2"
port_impedance = 50.0

[[cell]]
gate_left = { spiral = { turns = 2, width = 6.0, spacing = 3.0, diameter = 150.0 } }
gate_right = { spiral = { turns = 2, width = 6.0, spacing = 3.0, diameter = 150.0 } }
drain_left = { spiral = { turns = 2, width = 6.0, spacing = 3.0, diameter = 150.0 } }
drain_right = { spiral = { turns = 2, width = 6.0, spacing = 3.0, diameter = 150.0 } }

[cell.gain]
name = "cascode_w20"
device = { width = 20.0, finger = 5.0 }
coupling = { width = 26.0, length = 26.0 }
bias_resistor = { kind = "rhigh", width = 0.5, length = 6.0 }
bypass = { width = 26.0, length = 26.0 }
damper = { kind = "rppd", width = 10.0, length = 0.5 }

[[cell]]
gate_left = { spiral = { turns = 2, width = 6.0, spacing = 3.0, diameter = 150.0 } }
gate_right = { spiral = { turns = 2, width = 6.0, spacing = 3.0, diameter = 150.0 } }
drain_left = { spiral = { turns = 2, width = 6.0, spacing = 3.0, diameter = 150.0 } }
drain_right = { spiral = { turns = 2, width = 6.0, spacing = 3.0, diameter = 150.0 } }

[cell.gain]
name = "cascode_w20"
device = { width = 20.0, finger = 5.0 }
coupling = { width = 26.0, length = 26.0 }
bias_resistor = { kind = "rhigh", width = 0.5, length = 6.0 }
bypass = { width = 26.0, length = 26.0 }
damper = { kind = "rppd", width = 10.0, length = 0.5 }

# About 50 ohm each
[termination]
gate = { kind = "rppd", width = 4.0, length = 0.5 }
drain = { kind = "rppd", width = 4.0, length = 0.5 }

[bias]
replica = { width = 5.0, finger = 5.0 }
filter = { width = 50.0, length = 50.0 }
gate_voltage = 0.7
drain_voltage = 1.2
reference_current_ua = 100.0

[decoupling]
plate = { width = 60.0, length = 60.0 }
direct = 1
damped = 1
damper = { kind = "rppd", width = 10.0, length = 0.5 }
