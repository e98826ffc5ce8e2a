# the second name is the unit cell of the first
[[capbank]]
name = "fc_a"
unit_w = 4.3
unit_l = 4.3
groups = { B0 = 1, B1 = 2 }
columns = 3
dummy_net = "DUM"
dummy_rings = 1

[[capbank]]
name = "fc_a_unit"
unit_w = 4.3
unit_l = 4.3
groups = { B0 = 1, B1 = 2 }
columns = 3
dummy_net = "DUM"
dummy_rings = 1
