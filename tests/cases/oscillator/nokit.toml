kit = "nokit"
name = "ring_vco"
stages = 4
finger = 2.0
direct = { width = 12.0 }
delayed = { width = 12.0 }
steering = { width = 16.0 }
tail = { width = 32.0, length = 0.5 }
reference = { width = 32.0, length = 0.5 }
load = { kind = "rppd", width = 1.0, length = 7.4 }
delay = { kind = "rppd", width = 1.0, length = 3.5 }
degeneration = { kind = "rppd", width = 1.0, length = 4.0 }
control = { common_mode = 0.75, low = -0.3, high = 0.1, points = 9 }
