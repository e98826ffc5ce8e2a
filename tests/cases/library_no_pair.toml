[[cell]]
name = "fc_pair_id_nfet_w2_l1_f4"
style = "interdigitated"
device = "nfet_01v8"
w = 2.0
l = 1.0
fingers = 4
