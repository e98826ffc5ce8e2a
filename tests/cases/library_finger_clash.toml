# the second name is the finger cell of the first
[[pair]]
name = "fc_pair_a"
style = "interdigitated"
device = "nfet_01v8"
w = 2.0
l = 1.0
fingers = 2

[[pair]]
name = "fc_pair_a_finger"
style = "interdigitated"
device = "nfet_01v8"
w = 2.0
l = 1.0
fingers = 2
