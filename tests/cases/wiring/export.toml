# A small wiring export: a VSS rail with a strap to each of two cells and a pin at its left end, a VDD
# rail with one strap and a pin, and one gate stub
[[piece]]
net = "VSS"
layers = ["Metal5", "TopMetal1"]
width = 10.0
start = [0.0, 5.0]
end = [200.0, 5.0]
role = "mesh lower rail"

[[piece]]
net = "VSS"
layers = ["Metal5"]
width = 4.0
start = [50.0, 9.0]
end = [50.0, 40.0]
role = "mesh strap"
cell = 1

[[piece]]
net = "VSS"
layers = ["Metal5"]
width = 4.0
start = [150.0, 9.0]
end = [150.0, 40.0]
role = "mesh strap"
cell = 2

[[piece]]
net = "VDD"
layers = ["Metal4"]
width = 6.0
start = [0.0, 60.0]
end = [200.0, 60.0]
role = "vdd rail"

[[piece]]
net = "VDD"
layers = ["Metal4"]
width = 1.0
start = [60.0, 58.0]
end = [60.0, 40.0]
role = "vdd strap"
cell = 1

[[piece]]
net = "line"
layers = ["TopMetal2"]
width = 6.0
start = [100.0, 250.0]
end = [100.0, 100.0]
role = "gate stub"
cell = 1

[[pin]]
net = "VSS"
at = [2.0, 5.0]

[[pin]]
net = "VDD"
at = [2.0, 60.0]
