# MiM array generator sweep over unit sizes, columns and rings, for DRC and LVS outside CI

[[capbank]]
name = "fc_capsweep_u2_c3_b1_b2_b4_vss"
unit_w = 2
unit_l = 2
groups = { B0 = 1, B1 = 2, B2 = 4 }
columns = 3
dummy_net = "VSS"
dummy_rings = 1

[[capbank]]
name = "fc_capsweep_u10_c2_b1_b2"
unit_w = 10
unit_l = 10
groups = { B0 = 1, B1 = 2 }
columns = 2
dummy_net = "DUM"
dummy_rings = 1

[[capbank]]
name = "fc_capsweep_u4p3_c4_r2_vss"
unit_w = 4.3
unit_l = 4.3
groups = { CF0 = 4, B0 = 1, B1 = 2, INJ = 1 }
columns = 4
dummy_net = "VSS"
dummy_rings = 2

[[capbank]]
name = "fc_capsweep_u3_c1_b1_b2_b4"
unit_w = 3
unit_l = 3
groups = { B0 = 1, B1 = 2, B2 = 4 }
columns = 1
dummy_net = "DUM"
dummy_rings = 1

[[capbank]]
name = "fc_capsweep_u2_c8_a1_b6_c8"
unit_w = 2
unit_l = 2
groups = { A = 1, B = 6, C = 8 }
columns = 8
dummy_net = "DUM"
dummy_rings = 1

[[capbank]]
name = "fc_capsweep_u6x2p5_c5_r2_a2_b3"
unit_w = 6
unit_l = 2.5
groups = { A = 2, B = 3 }
columns = 5
dummy_net = "DMY"
dummy_rings = 2

[[capbank]]
name = "fc_capsweep_u30_c2_b1_b2"
unit_w = 30
unit_l = 30
groups = { B0 = 1, B1 = 2 }
columns = 2
dummy_net = "DUM"
dummy_rings = 1

[[capbank]]
name = "fc_capsweep_u2_c16_b16_b15"
unit_w = 2
unit_l = 2
groups = { A = 16, B = 15 }
columns = 16
dummy_net = "DUM"
dummy_rings = 1

[[capbank]]
name = "fc_capsweep_u2p26_c3_b1_b2_b4"
unit_w = 2.26
unit_l = 2.26
groups = { B0 = 1, B1 = 2, B2 = 4 }
columns = 3
dummy_net = "DUM"
dummy_rings = 1
