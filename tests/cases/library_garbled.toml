[[pair]
name = "fc_pair_id_nfet_w2_l1_f4"
style = interdigitated
