# The design signed off at the time, with cell[3]'s gate_left ring widened from 90 to 100 um, which once
# put a TopVia1 group of the gate termination's return against the cuts of the termination's own stack
name = "dist_amp"
kit = "ihp-sg13g2"
port_impedance = 50.0

[[cell]]
gate_left = { spiral = { turns = 1, width = 16.0, spacing = 2.0, diameter = 90.0 } }
gate_right = { spiral = { turns = 1, width = 16.0, spacing = 2.0, diameter = 90.0 } }
drain_left = { spiral = { turns = 1, width = 17.0, spacing = 2.0, diameter = 89.99 } }
drain_right = { spiral = { turns = 1, width = 17.0, spacing = 2.0, diameter = 89.99 } }

[cell.gain]
name = "amp_cascode_1"
device = { width = 35.0, finger = 5.0, length = 0.13 }
coupling = { width = 31.0, length = 31.0 }
bias_resistor = { kind = "rhigh", width = 0.5, length = 6.0 }
bypass = { width = 26.0, length = 26.0 }
damper = { kind = "rppd", width = 10.0, length = 0.5 }

[[cell]]
gate_left = { spiral = { turns = 1, width = 16.0, spacing = 2.0, diameter = 90.0 } }
gate_right = { spiral = { turns = 1, width = 16.0, spacing = 2.0, diameter = 90.0 } }
drain_left = { spiral = { turns = 1, width = 17.0, spacing = 2.0, diameter = 89.99 } }
drain_right = { spiral = { turns = 1, width = 17.0, spacing = 2.0, diameter = 89.99 } }

[cell.gain]
name = "amp_cascode_1"
device = { width = 35.0, finger = 5.0, length = 0.13 }
coupling = { width = 31.0, length = 31.0 }
bias_resistor = { kind = "rhigh", width = 0.5, length = 6.0 }
bypass = { width = 26.0, length = 26.0 }
damper = { kind = "rppd", width = 10.0, length = 0.5 }

[[cell]]
gate_left = { spiral = { turns = 1, width = 16.0, spacing = 2.0, diameter = 90.0 } }
gate_right = { spiral = { turns = 1, width = 16.0, spacing = 2.0, diameter = 90.0 } }
drain_left = { spiral = { turns = 1, width = 17.0, spacing = 2.0, diameter = 89.99 } }
drain_right = { spiral = { turns = 1, width = 17.0, spacing = 2.0, diameter = 89.99 } }

[cell.gain]
name = "amp_cascode_1"
device = { width = 35.0, finger = 5.0, length = 0.13 }
coupling = { width = 31.0, length = 31.0 }
bias_resistor = { kind = "rhigh", width = 0.5, length = 6.0 }
bypass = { width = 26.0, length = 26.0 }
damper = { kind = "rppd", width = 10.0, length = 0.5 }

[[cell]]
gate_left = { spiral = { turns = 1, width = 16.0, spacing = 2.0, diameter = 100.0 } }
gate_right = { spiral = { turns = 1, width = 16.0, spacing = 2.0, diameter = 90.0 } }
drain_left = { spiral = { turns = 1, width = 17.0, spacing = 2.0, diameter = 89.99 } }
drain_right = { spiral = { turns = 1, width = 17.0, spacing = 2.0, diameter = 89.99 } }

[cell.gain]
name = "amp_cascode_2"
device = { width = 40.0, finger = 5.0, length = 0.13 }
coupling = { width = 31.0, length = 31.0 }
bias_resistor = { kind = "rhigh", width = 0.5, length = 6.0 }
bypass = { width = 26.0, length = 26.0 }
damper = { kind = "rppd", width = 10.0, length = 0.5 }

[[cell]]
gate_left = { spiral = { turns = 1, width = 16.0, spacing = 2.0, diameter = 90.0 } }
gate_right = { spiral = { turns = 1, width = 16.0, spacing = 2.0, diameter = 90.0 } }
drain_left = { spiral = { turns = 1, width = 17.0, spacing = 2.0, diameter = 89.99 } }
drain_right = { spiral = { turns = 1, width = 17.0, spacing = 2.0, diameter = 89.99 } }

[cell.gain]
name = "amp_cascode_2"
device = { width = 40.0, finger = 5.0, length = 0.13 }
coupling = { width = 31.0, length = 31.0 }
bias_resistor = { kind = "rhigh", width = 0.5, length = 6.0 }
bypass = { width = 26.0, length = 26.0 }
damper = { kind = "rppd", width = 10.0, length = 0.5 }

[[cell]]
gate_left = { spiral = { turns = 1, width = 16.0, spacing = 2.0, diameter = 90.0 } }
gate_right = { spiral = { turns = 1, width = 16.0, spacing = 2.0, diameter = 90.0 } }
drain_left = { spiral = { turns = 1, width = 17.0, spacing = 2.0, diameter = 89.99 } }
drain_right = { spiral = { turns = 1, width = 17.0, spacing = 2.0, diameter = 89.99 } }

[cell.gain]
name = "amp_cascode_2"
device = { width = 40.0, finger = 5.0, length = 0.13 }
coupling = { width = 31.0, length = 31.0 }
bias_resistor = { kind = "rhigh", width = 0.5, length = 6.0 }
bypass = { width = 26.0, length = 26.0 }
damper = { kind = "rppd", width = 10.0, length = 0.5 }

[[cell]]
gate_left = { spiral = { turns = 1, width = 16.0, spacing = 2.0, diameter = 90.0 } }
gate_right = { spiral = { turns = 1, width = 16.0, spacing = 2.0, diameter = 90.0 } }
drain_left = { spiral = { turns = 1, width = 17.0, spacing = 2.0, diameter = 89.99 } }
drain_right = { spiral = { turns = 1, width = 17.0, spacing = 2.0, diameter = 89.99 } }

[cell.gain]
name = "amp_cascode_2"
device = { width = 40.0, finger = 5.0, length = 0.13 }
coupling = { width = 31.0, length = 31.0 }
bias_resistor = { kind = "rhigh", width = 0.5, length = 6.0 }
bypass = { width = 26.0, length = 26.0 }
damper = { kind = "rppd", width = 10.0, length = 0.5 }

[[cell]]
gate_left = { spiral = { turns = 1, width = 16.0, spacing = 2.0, diameter = 90.0 } }
gate_right = { spiral = { turns = 1, width = 16.0, spacing = 2.0, diameter = 90.0 } }
drain_left = { spiral = { turns = 1, width = 17.0, spacing = 2.0, diameter = 89.99 } }
drain_right = { spiral = { turns = 1, width = 17.0, spacing = 2.0, diameter = 89.99 } }

[cell.gain]
name = "amp_cascode_3"
device = { width = 45.0, finger = 5.0, length = 0.13 }
coupling = { width = 31.0, length = 31.0 }
bias_resistor = { kind = "rhigh", width = 0.5, length = 6.0 }
bypass = { width = 26.0, length = 26.0 }
damper = { kind = "rppd", width = 10.0, length = 0.5 }

[termination]
gate = { kind = "rppd", width = 5.15, length = 0.5 }
drain = { kind = "rppd", width = 4.1, length = 0.5 }

[bias]
replica = { width = 10.0, finger = 5.0, length = 0.13 }
filter = { width = 26.0, length = 26.0 }
gate_voltage = 0.7
drain_voltage = 1.2
reference_current_ua = 100.0
mirror_ratio = 6

[decoupling]
plate = { width = 75.0, length = 75.0 }
direct = 8
damped = 4
damper = { kind = "rppd", width = 40.0, length = 0.5 }
