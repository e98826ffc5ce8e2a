# Generator sweep over sizes and styles, run by make sweep outside CI

[[pair]]
name = "fc_sweep_id_nfet_w0p42_l0p15_f1"
style = "interdigitated"
device = "nfet_01v8"
w = 0.42
l = 0.15
fingers = 1
[[pair]]
name = "fc_sweep_cc_pfet_w0p42_l0p15_f2"
style = "common_centroid"
device = "pfet_01v8"
w = 0.42
l = 0.15
fingers = 2
[[pair]]
name = "fc_sweep_cc_pfet_w5_l0p5_f6"
style = "common_centroid"
device = "pfet_01v8"
w = 5
l = 0.5
fingers = 6
[[pair]]
name = "fc_sweep_id_pfet_w1_l4_f3"
style = "interdigitated"
device = "pfet_01v8"
w = 1
l = 4
fingers = 3
[[pair]]
name = "fc_sweep_cc_nfet_w10_l0p18_f8"
style = "common_centroid"
device = "nfet_01v8"
w = 10
l = 0.18
fingers = 8
[[pair]]
name = "fc_sweep_id_nfet_w0p55_l0p25_f16"
style = "interdigitated"
device = "nfet_01v8"
w = 0.55
l = 0.25
fingers = 16
[[pair]]
name = "fc_sweep_id_pfet_w35p79_l0p89_f15"
style = "interdigitated"
device = "pfet_01v8"
w = 35.79
l = 0.89
fingers = 15
[[pair]]
name = "fc_sweep_id_nfet_w100_l0p15_f16"
style = "interdigitated"
device = "nfet_01v8"
w = 100
l = 0.15
fingers = 16
[[pair]]
name = "fc_sweep_cc_pfet_w100_l20p2_f16"
style = "common_centroid"
device = "pfet_01v8"
w = 100
l = 20.2
fingers = 16
