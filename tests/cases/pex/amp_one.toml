# The same amplifier with its second unit cell left out
name = "pex_amp"
kit = "ihp-sg13g2"

[[cell]]
gate_left = { spiral = { turns = 2, width = 6.0, spacing = 3.0, diameter = 150.0 } }
gate_right = { spiral = { turns = 2, width = 6.0, spacing = 3.0, diameter = 150.0 } }
drain_left = { spiral = { turns = 2, width = 6.0, spacing = 3.0, diameter = 150.0 } }
drain_right = { spiral = { turns = 2, width = 6.0, spacing = 3.0, diameter = 150.0 } }

[cell.gain]
name = "pex_gain_a"
device = { width = 20.0, finger = 5.0 }
coupling = { width = 26.0, length = 26.0 }
bias_resistor = { kind = "rhigh", width = 0.5, length = 6.0 }
bypass = { width = 26.0, length = 26.0 }
damper = { kind = "rppd", width = 10.0, length = 0.5 }

[termination]
gate = { kind = "rppd", width = 4.0, length = 0.5 }
drain = { kind = "rppd", width = 4.0, length = 0.5 }

[bias]
replica = { width = 5.0, finger = 5.0 }
filter = { width = 50.0, length = 50.0 }

[decoupling]
plate = { width = 60.0, length = 60.0 }
direct = 1
damped = 1
damper = { kind = "rppd", width = 10.0, length = 0.5 }
