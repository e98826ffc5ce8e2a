# Mirror sizes outside the library, built by the tests and by the sweep target of the Makefile

[[mirror]]
name = "fc_sweep_mirror_id_nfet_w2_l1_1to16"
style = "interdigitated"
device = "nfet_01v8"
w = 2.0
l = 1.0
cascode_w = 2.0
cascode_l = 0.5
ratio = "1:16"

[[mirror]]
name = "fc_sweep_mirror_cc_pfet_w1_l1_16to1"
style = "common_centroid"
device = "pfet_01v8"
w = 1.0
l = 1.0
cascode_w = 1.0
cascode_l = 1.0
ratio = "16:1"

[[mirror]]
name = "fc_sweep_mirror_cc_nfet_min_1to2"
style = "common_centroid"
device = "nfet_01v8"
w = 0.42
l = 0.15
cascode_w = 0.42
cascode_l = 0.15
ratio = "1:2"

[[mirror]]
name = "fc_sweep_mirror_id_pfet_w10_l4_3to1"
style = "interdigitated"
device = "pfet_01v8"
w = 10.0
l = 4.0
cascode_w = 5.0
cascode_l = 1.0
ratio = "3:1"

[[mirror]]
name = "fc_sweep_mirror_cc_nfet_w1_l8_1to8"
style = "common_centroid"
device = "nfet_01v8"
w = 1.0
l = 8.0
cascode_w = 4.0
cascode_l = 0.3
ratio = "1:8"

# The draw that failed latch-up had cascodes of L 90.49 um, which the length bound now refuses,
# so its cascodes are drawn at the bound.
[[mirror]]
name = "fc_sweep_mirror_id_nfet_w94p18_l10p83_1to4"
style = "interdigitated"
device = "nfet_01v8"
w = 94.18
l = 10.83
cascode_w = 6.65
cascode_l = 20.2
ratio = "1:4"

[[mirror]]
name = "fc_sweep_mirror_cc_pfet_w100_l20p2_16to1"
style = "common_centroid"
device = "pfet_01v8"
w = 100.0
l = 20.2
cascode_w = 100.0
cascode_l = 20.2
ratio = "16:1"
