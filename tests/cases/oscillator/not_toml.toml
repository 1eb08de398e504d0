name = "ring_vco"
stages = [4
