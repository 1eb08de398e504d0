# Edge case: twelve unit cells, the most that the search's plan allows, on the search's
# smallest rings, with gain cells at both ends of the search's and the description's
# widths and the search's widest terminations
name = "edge_many"
kit = "ihp-sg13g2"
port_impedance = 50.0

# the search's narrowest gain cell: three 5 um fingers
[[cell]]
gate_left = { spiral = { turns = 1, width = 15.0, spacing = 2.0, diameter = 80.34 } }
gate_right = { spiral = { turns = 1, width = 15.0, spacing = 2.0, diameter = 80.34 } }
drain_left = { spiral = { turns = 1, width = 15.0, spacing = 2.0, diameter = 80.34 } }
drain_right = { spiral = { turns = 1, width = 15.0, spacing = 2.0, diameter = 80.34 } }

[cell.gain]
name = "edge_many_gain1"
device = { width = 15.0, finger = 5.0, length = 0.13 }
coupling = { width = 27.0, length = 27.0 }
bias_resistor = { kind = "rhigh", width = 0.5, length = 6.0 }
bypass = { width = 26.0, length = 26.0 }
damper = { kind = "rppd", width = 10.0, length = 0.5 }

# the search's widest gain cell: 32 fingers of 10 um
[[cell]]
gate_left = { spiral = { turns = 1, width = 15.0, spacing = 2.0, diameter = 80.34 } }
gate_right = { spiral = { turns = 1, width = 15.0, spacing = 2.0, diameter = 80.34 } }
drain_left = { spiral = { turns = 1, width = 15.0, spacing = 2.0, diameter = 80.34 } }
drain_right = { spiral = { turns = 1, width = 15.0, spacing = 2.0, diameter = 80.34 } }

[cell.gain]
name = "edge_many_gain2"
device = { width = 320.0, finger = 10.0, length = 0.13 }
coupling = { width = 34.0, length = 34.0 }
bias_resistor = { kind = "rhigh", width = 0.5, length = 6.0 }
bypass = { width = 26.0, length = 26.0 }
damper = { kind = "rppd", width = 10.0, length = 0.5 }

# the most fingers at the least finger width that generate accepts
[[cell]]
gate_left = { spiral = { turns = 1, width = 15.0, spacing = 2.0, diameter = 80.34 } }
gate_right = { spiral = { turns = 1, width = 15.0, spacing = 2.0, diameter = 80.34 } }
drain_left = { spiral = { turns = 1, width = 15.0, spacing = 2.0, diameter = 80.34 } }
drain_right = { spiral = { turns = 1, width = 15.0, spacing = 2.0, diameter = 80.34 } }

[cell.gain]
name = "edge_many_gain3"
device = { width = 160.0, finger = 2.5, length = 0.13 }
coupling = { width = 27.0, length = 27.0 }
bias_resistor = { kind = "rhigh", width = 0.5, length = 6.0 }
bypass = { width = 26.0, length = 26.0 }
damper = { kind = "rppd", width = 10.0, length = 0.5 }

# the widest gain cell that the description allows: 64 fingers of 10 um
[[cell]]
gate_left = { spiral = { turns = 1, width = 15.0, spacing = 2.0, diameter = 80.34 } }
gate_right = { spiral = { turns = 1, width = 15.0, spacing = 2.0, diameter = 80.34 } }
drain_left = { spiral = { turns = 1, width = 15.0, spacing = 2.0, diameter = 80.34 } }
drain_right = { spiral = { turns = 1, width = 15.0, spacing = 2.0, diameter = 80.34 } }

[cell.gain]
name = "edge_many_gain4"
device = { width = 640.0, finger = 10.0, length = 0.13 }
coupling = { width = 34.0, length = 34.0 }
bias_resistor = { kind = "rhigh", width = 0.5, length = 6.0 }
bypass = { width = 26.0, length = 26.0 }
damper = { kind = "rppd", width = 10.0, length = 0.5 }

[[cell]]
gate_left = { spiral = { turns = 1, width = 15.0, spacing = 2.0, diameter = 80.34 } }
gate_right = { spiral = { turns = 1, width = 15.0, spacing = 2.0, diameter = 80.34 } }
drain_left = { spiral = { turns = 1, width = 15.0, spacing = 2.0, diameter = 80.34 } }
drain_right = { spiral = { turns = 1, width = 15.0, spacing = 2.0, diameter = 80.34 } }

[cell.gain]
name = "edge_many_gain1"
device = { width = 15.0, finger = 5.0, length = 0.13 }
coupling = { width = 27.0, length = 27.0 }
bias_resistor = { kind = "rhigh", width = 0.5, length = 6.0 }
bypass = { width = 26.0, length = 26.0 }
damper = { kind = "rppd", width = 10.0, length = 0.5 }

[[cell]]
gate_left = { spiral = { turns = 1, width = 15.0, spacing = 2.0, diameter = 80.34 } }
gate_right = { spiral = { turns = 1, width = 15.0, spacing = 2.0, diameter = 80.34 } }
drain_left = { spiral = { turns = 1, width = 15.0, spacing = 2.0, diameter = 80.34 } }
drain_right = { spiral = { turns = 1, width = 15.0, spacing = 2.0, diameter = 80.34 } }

[cell.gain]
name = "edge_many_gain2"
device = { width = 320.0, finger = 10.0, length = 0.13 }
coupling = { width = 34.0, length = 34.0 }
bias_resistor = { kind = "rhigh", width = 0.5, length = 6.0 }
bypass = { width = 26.0, length = 26.0 }
damper = { kind = "rppd", width = 10.0, length = 0.5 }

[[cell]]
gate_left = { spiral = { turns = 1, width = 15.0, spacing = 2.0, diameter = 80.34 } }
gate_right = { spiral = { turns = 1, width = 15.0, spacing = 2.0, diameter = 80.34 } }
drain_left = { spiral = { turns = 1, width = 15.0, spacing = 2.0, diameter = 80.34 } }
drain_right = { spiral = { turns = 1, width = 15.0, spacing = 2.0, diameter = 80.34 } }

[cell.gain]
name = "edge_many_gain3"
device = { width = 160.0, finger = 2.5, length = 0.13 }
coupling = { width = 27.0, length = 27.0 }
bias_resistor = { kind = "rhigh", width = 0.5, length = 6.0 }
bypass = { width = 26.0, length = 26.0 }
damper = { kind = "rppd", width = 10.0, length = 0.5 }

[[cell]]
gate_left = { spiral = { turns = 1, width = 15.0, spacing = 2.0, diameter = 80.34 } }
gate_right = { spiral = { turns = 1, width = 15.0, spacing = 2.0, diameter = 80.34 } }
drain_left = { spiral = { turns = 1, width = 15.0, spacing = 2.0, diameter = 80.34 } }
drain_right = { spiral = { turns = 1, width = 15.0, spacing = 2.0, diameter = 80.34 } }

[cell.gain]
name = "edge_many_gain4"
device = { width = 640.0, finger = 10.0, length = 0.13 }
coupling = { width = 34.0, length = 34.0 }
bias_resistor = { kind = "rhigh", width = 0.5, length = 6.0 }
bypass = { width = 26.0, length = 26.0 }
damper = { kind = "rppd", width = 10.0, length = 0.5 }

[[cell]]
gate_left = { spiral = { turns = 1, width = 15.0, spacing = 2.0, diameter = 80.34 } }
gate_right = { spiral = { turns = 1, width = 15.0, spacing = 2.0, diameter = 80.34 } }
drain_left = { spiral = { turns = 1, width = 15.0, spacing = 2.0, diameter = 80.34 } }
drain_right = { spiral = { turns = 1, width = 15.0, spacing = 2.0, diameter = 80.34 } }

[cell.gain]
name = "edge_many_gain1"
device = { width = 15.0, finger = 5.0, length = 0.13 }
coupling = { width = 27.0, length = 27.0 }
bias_resistor = { kind = "rhigh", width = 0.5, length = 6.0 }
bypass = { width = 26.0, length = 26.0 }
damper = { kind = "rppd", width = 10.0, length = 0.5 }

[[cell]]
gate_left = { spiral = { turns = 1, width = 15.0, spacing = 2.0, diameter = 80.34 } }
gate_right = { spiral = { turns = 1, width = 15.0, spacing = 2.0, diameter = 80.34 } }
drain_left = { spiral = { turns = 1, width = 15.0, spacing = 2.0, diameter = 80.34 } }
drain_right = { spiral = { turns = 1, width = 15.0, spacing = 2.0, diameter = 80.34 } }

[cell.gain]
name = "edge_many_gain2"
device = { width = 320.0, finger = 10.0, length = 0.13 }
coupling = { width = 34.0, length = 34.0 }
bias_resistor = { kind = "rhigh", width = 0.5, length = 6.0 }
bypass = { width = 26.0, length = 26.0 }
damper = { kind = "rppd", width = 10.0, length = 0.5 }

[[cell]]
gate_left = { spiral = { turns = 1, width = 15.0, spacing = 2.0, diameter = 80.34 } }
gate_right = { spiral = { turns = 1, width = 15.0, spacing = 2.0, diameter = 80.34 } }
drain_left = { spiral = { turns = 1, width = 15.0, spacing = 2.0, diameter = 80.34 } }
drain_right = { spiral = { turns = 1, width = 15.0, spacing = 2.0, diameter = 80.34 } }

[cell.gain]
name = "edge_many_gain3"
device = { width = 160.0, finger = 2.5, length = 0.13 }
coupling = { width = 27.0, length = 27.0 }
bias_resistor = { kind = "rhigh", width = 0.5, length = 6.0 }
bypass = { width = 26.0, length = 26.0 }
damper = { kind = "rppd", width = 10.0, length = 0.5 }

[[cell]]
gate_left = { spiral = { turns = 1, width = 15.0, spacing = 2.0, diameter = 80.34 } }
gate_right = { spiral = { turns = 1, width = 15.0, spacing = 2.0, diameter = 80.34 } }
drain_left = { spiral = { turns = 1, width = 15.0, spacing = 2.0, diameter = 80.34 } }
drain_right = { spiral = { turns = 1, width = 15.0, spacing = 2.0, diameter = 80.34 } }

[cell.gain]
name = "edge_many_gain4"
device = { width = 640.0, finger = 10.0, length = 0.13 }
coupling = { width = 34.0, length = 34.0 }
bias_resistor = { kind = "rhigh", width = 0.5, length = 6.0 }
bypass = { width = 26.0, length = 26.0 }
damper = { kind = "rppd", width = 10.0, length = 0.5 }

[termination]
gate = { kind = "rppd", width = 6.0, length = 0.5 }
drain = { kind = "rppd", width = 6.0, length = 0.5 }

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
