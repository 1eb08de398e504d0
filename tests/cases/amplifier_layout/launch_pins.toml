# A block of 400 by 800 um whose pins and one marking keep every rule of the launch check
outline = [0.0, 0.0, 400.0, 800.0]

[[pin]]
net = "RFIN"
box = [0.0, 292.0, 3.0, 308.0]

[[pin]]
net = "VSS"
box = [0.0, 145.0, 3.0, 155.0]

[[pin]]
net = "VSS"
box = [0.0, 445.0, 3.0, 455.0]

[[pin]]
net = "VDD"
box = [0.0, 700.0, 2.0, 704.4]

[[pin]]
net = "RFOUT"
box = [397.0, 492.0, 400.0, 508.0]

[[pin]]
net = "VSS"
box = [397.0, 345.0, 400.0, 355.0]

[[pin]]
net = "VSS"
box = [397.0, 645.0, 400.0, 655.0]

[[pin]]
net = "VDD"
box = [398.0, 100.0, 400.0, 104.4]

[[pin]]
net = "IBIAS"
box = [200.0, 0.0, 202.0, 3.0]

[[marking]]
name = "cell 1 gate_left"
points = [[100.0, 250.0], [200.0, 250.0], [200.0, 350.0], [100.0, 350.0]]
