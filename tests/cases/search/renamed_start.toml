# The starting design under another amplifier name, so that every bench must instantiate it by that name
name = "wide_amp"
kit = "ihp-sg13g2"
port_impedance = 50.0

[[cell]]
gate_left = { spiral = { turns = 1, width = 15.0, spacing = 2.0, diameter = 80.34 } }
gate_right = { spiral = { turns = 1, width = 15.0, spacing = 2.0, diameter = 80.34 } }
drain_left = { spiral = { turns = 1, width = 15.0, spacing = 2.0, diameter = 80.34 } }
drain_right = { spiral = { turns = 1, width = 15.0, spacing = 2.0, diameter = 80.34 } }

[cell.gain]
name = "amp_cascode_w60"
device = { width = 60.0, finger = 10.0 }
coupling = { width = 26.0, length = 26.0 }
bias_resistor = { kind = "rhigh", width = 0.5, length = 6.0 }
bypass = { width = 26.0, length = 26.0 }
damper = { kind = "rppd", width = 10.0, length = 0.5 }

[[cell]]
gate_left = { spiral = { turns = 1, width = 15.0, spacing = 2.0, diameter = 80.34 } }
gate_right = { spiral = { turns = 1, width = 15.0, spacing = 2.0, diameter = 80.34 } }
drain_left = { spiral = { turns = 1, width = 15.0, spacing = 2.0, diameter = 80.34 } }
drain_right = { spiral = { turns = 1, width = 15.0, spacing = 2.0, diameter = 80.34 } }

[cell.gain]
name = "amp_cascode_w60"
device = { width = 60.0, finger = 10.0 }
coupling = { width = 26.0, length = 26.0 }
bias_resistor = { kind = "rhigh", width = 0.5, length = 6.0 }
bypass = { width = 26.0, length = 26.0 }
damper = { kind = "rppd", width = 10.0, length = 0.5 }

[[cell]]
gate_left = { spiral = { turns = 1, width = 15.0, spacing = 2.0, diameter = 80.34 } }
gate_right = { spiral = { turns = 1, width = 15.0, spacing = 2.0, diameter = 80.34 } }
drain_left = { spiral = { turns = 1, width = 15.0, spacing = 2.0, diameter = 80.34 } }
drain_right = { spiral = { turns = 1, width = 15.0, spacing = 2.0, diameter = 80.34 } }

[cell.gain]
name = "amp_cascode_w60"
device = { width = 60.0, finger = 10.0 }
coupling = { width = 26.0, length = 26.0 }
bias_resistor = { kind = "rhigh", width = 0.5, length = 6.0 }
bypass = { width = 26.0, length = 26.0 }
damper = { kind = "rppd", width = 10.0, length = 0.5 }

[[cell]]
gate_left = { spiral = { turns = 1, width = 15.0, spacing = 2.0, diameter = 80.34 } }
gate_right = { spiral = { turns = 1, width = 15.0, spacing = 2.0, diameter = 80.34 } }
drain_left = { spiral = { turns = 1, width = 15.0, spacing = 2.0, diameter = 80.34 } }
drain_right = { spiral = { turns = 1, width = 15.0, spacing = 2.0, diameter = 80.34 } }

[cell.gain]
name = "amp_cascode_w60"
device = { width = 60.0, finger = 10.0 }
coupling = { width = 26.0, length = 26.0 }
bias_resistor = { kind = "rhigh", width = 0.5, length = 6.0 }
bypass = { width = 26.0, length = 26.0 }
damper = { kind = "rppd", width = 10.0, length = 0.5 }

[[cell]]
gate_left = { spiral = { turns = 1, width = 15.0, spacing = 2.0, diameter = 80.34 } }
gate_right = { spiral = { turns = 1, width = 15.0, spacing = 2.0, diameter = 80.34 } }
drain_left = { spiral = { turns = 1, width = 15.0, spacing = 2.0, diameter = 80.34 } }
drain_right = { spiral = { turns = 1, width = 15.0, spacing = 2.0, diameter = 80.34 } }

[cell.gain]
name = "amp_cascode_w60"
device = { width = 60.0, finger = 10.0 }
coupling = { width = 26.0, length = 26.0 }
bias_resistor = { kind = "rhigh", width = 0.5, length = 6.0 }
bypass = { width = 26.0, length = 26.0 }
damper = { kind = "rppd", width = 10.0, length = 0.5 }

# About 50 ohm each at the typical corner
[termination]
gate = { kind = "rppd", width = 4.0, length = 0.5 }
drain = { kind = "rppd", width = 4.0, length = 0.5 }

# Replica of two 10 um fingers on 13 times IBIAS
[bias]
replica = { width = 20.0, finger = 10.0 }
mirror_ratio = 13
filter = { width = 26.0, length = 26.0 }

# 8 plates of 8.4 pF straight across VDD and 4 behind about 3 ohm
[decoupling]
plate = { width = 75.0, length = 75.0 }
direct = 8
damped = 4
damper = { kind = "rppd", width = 40.0, length = 0.5 }
