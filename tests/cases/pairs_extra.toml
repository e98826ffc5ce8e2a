# sizes and finger counts at the limits, beyond those of the library
[[pair]]
name = "fc_extra_cc_pfet_min_f2"
style = "common_centroid"
device = "pfet_01v8"
w = 0.42
l = 0.15
fingers = 2

[[pair]]
name = "fc_extra_id_nfet_max_f1"
style = "interdigitated"
device = "nfet_01v8"
w = 100.0
l = 20.2
fingers = 1

[[pair]]
name = "fc_extra_id_pfet_odd_f16"
style = "interdigitated"
device = "pfet_01v8"
w = 1.33
l = 0.17
fingers = 16

[[pair]]
name = "fc_extra_cc_nfet_f6"
style = "common_centroid"
device = "nfet_01v8"
w = 5.0
l = 0.5
fingers = 6
kit = "sky130"
