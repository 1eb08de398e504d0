# Synthetic cascode-cell parameters and amplifier cases for the model tests
# Per-width values sit near the kit's measured device (7.4 mS at 20 um) with round figures.
# Every value is SI except the widths (um).

[per_width]
rg = 250.0          # ohm um, rg = value / width
cgs = 1.0e-15       # F/um
rds = 100.0e3       # ohm um, rds = value / width
cds = 0.6e-15       # F/um
gm = 0.35e-3        # S/um
cgd = 0.02e-15      # F/um, unused by the unilateral model
tau = 2.0e-12       # s
pole = 45.0e9       # Hz

[supply]
bond_inductance = 1.0e-9
bond_resistance = 0.5

[[supply.decoupling]]
capacitance = 60.0e-12

[[supply.decoupling]]
capacitance = 60.0e-12
damping = 3.0
bottom_plate = 0.3e-12

[[case]]
name = "uniform"
cells = 5
width = 50.0
width_ratio = 1.0
coupling = 1.0e-12
bottom_plate = 8.0e-15
bias_resistance = 15.0e3
gate_termination = 50.0
drain_termination = 50.0
gate = { inductance = 165.0e-12, resistance = 0.4, capacitance = 30.0e-15, joint = 10.0e-12 }
drain = { inductance = 165.0e-12, resistance = 0.4, capacitance = 30.0e-15, joint = 10.0e-12 }
drain_inductance_step = 0.0
drain_capacitance_step = 0.0

# Each cell 1.1 times wider than the one before, each drain segment larger with the cell index
[[case]]
name = "tapered"
cells = 4
width = 40.0
width_ratio = 1.1
coupling = 1.0e-12
bottom_plate = 8.0e-15
bias_resistance = 15.0e3
gate_termination = 50.0
drain_termination = 45.0
gate = { inductance = 165.0e-12, resistance = 0.4, capacitance = 30.0e-15, joint = 10.0e-12 }
drain = { inductance = 165.0e-12, resistance = 0.4, capacitance = 25.0e-15, joint = 10.0e-12 }
drain_inductance_step = 0.1
drain_capacitance_step = 0.3
