* output current of every cascoded mirror against its ratio
* Each mirror runs as a wide-swing cascode: G is tied to IN and VC sits
* 0.3 V from G toward the far rail. The output range is found first, as the
* voltage where the output current leaves a 1% band of its value at half the
* supply, and OUT is then held at the middle of that range for the ratio.
* Every OUT hangs from one swept node through its own 0 V source, so one
* sweep finds all the ranges. The bias mirrors of the front end run at
* their unit currents in the CSA.

VDD vdd 0 {vdd}
VSS vss 0 0
VSWEEP sweep 0 {vdd/2}

* PFET 1:10, 2 UA A UNIT
IREF1 in1 vss 2u
VC1 in1 vc1 0.3
VOUT1 out1 sweep 0
X1 in1 out1 in1 vc1 vdd vss fc_mirror_cc_pfet_w2_l2_1to10

* NFET 1:4, 5 UA A UNIT
IREF2 vdd in2 5u
VC2 vc2 in2 0.3
VOUT2 out2 sweep 0
X2 in2 out2 in2 vc2 vss fc_mirror_cc_nfet_w2_l2_1to4

* NFET 1:1, 5 UA A UNIT
IREF3 vdd in3 5u
VC3 vc3 in3 0.3
VOUT3 out3 sweep 0
X3 in3 out3 in3 vc3 vss fc_mirror_id_nfet_w2_l2_1to1

* NFET 1:5, 5 UA A UNIT
IREF4 vdd in4 5u
VC4 vc4 in4 0.3
VOUT4 out4 sweep 0
X4 in4 out4 in4 vc4 vss fc_mirror_id_nfet_w3p15_l2_1to5

* PFET 2:1, 12.5 UA A UNIT
IREF5 in5 vss 25u
VC5 in5 vc5 0.3
VOUT5 out5 sweep 0
X5 in5 out5 in5 vc5 vdd vss fc_mirror_cc_pfet_w10p45_l2_2to1

* PFET 6:1, 0.833 UA A UNIT
IREF6 in6 vss 5u
VC6 in6 vc6 0.3
VOUT6 out6 sweep 0
X6 in6 out6 in6 vc6 vdd vss fc_mirror_cc_pfet_w2_l2_6to1

.control
op
let edge = 0.99 * i(vout1)
set edge1 = $&edge
let edge = 0.99 * i(vout2)
set edge2 = $&edge
let edge = 0.99 * i(vout3)
set edge3 = $&edge
let edge = 0.99 * i(vout4)
set edge4 = $&edge
let edge = 0.99 * i(vout5)
set edge5 = $&edge
let edge = 0.99 * i(vout6)
set edge6 = $&edge
let supply = v(vdd)
set supply = $&supply

* OUTPUT RANGE
dc VSWEEP 0 $supply 0.005
meas dc top1 when i(vout1) = $edge1 cross = last
meas dc floor2 when i(vout2) = $edge2 cross = 1
meas dc floor3 when i(vout3) = $edge3 cross = 1
meas dc floor4 when i(vout4) = $edge4 cross = 1
meas dc top5 when i(vout5) = $edge5 cross = last
meas dc top6 when i(vout6) = $edge6 cross = last
echo "out_top_pfet_1to10_v = $&top1"
echo "out_floor_nfet_1to4_v = $&floor2"
echo "out_floor_nfet_1to1_v = $&floor3"
echo "out_floor_nfet_1to5_v = $&floor4"
echo "out_top_pfet_2to1_v = $&top5"
echo "out_top_pfet_6to1_v = $&top6"
let middle = top1 / 2
set middle1 = $&middle
let middle = (floor2 + $supply) / 2
set middle2 = $&middle
let middle = (floor3 + $supply) / 2
set middle3 = $&middle
let middle = (floor4 + $supply) / 2
set middle4 = $&middle
let middle = top5 / 2
set middle5 = $&middle
let middle = top6 / 2
set middle6 = $&middle

* RATIO AT MID RANGE
alter VSWEEP dc = 0
alter VOUT1 dc = $middle1
alter VOUT2 dc = $middle2
alter VOUT3 dc = $middle3
alter VOUT4 dc = $middle4
alter VOUT5 dc = $middle5
alter VOUT6 dc = $middle6
op
let ratio1 = i(vout1) / 2u
let ratio2 = -i(vout2) / 5u
let ratio3 = -i(vout3) / 5u
let ratio4 = -i(vout4) / 5u
let ratio5 = i(vout5) / 25u
let ratio6 = i(vout6) / 5u
let error1 = 100 * abs(ratio1 / 10 - 1)
let error2 = 100 * abs(ratio2 / 4 - 1)
let error3 = 100 * abs(ratio3 / 1 - 1)
let error4 = 100 * abs(ratio4 / 5 - 1)
let error5 = 100 * abs(2 * ratio5 - 1)
let error6 = 100 * abs(6 * ratio6 - 1)
echo "ratio_err_pct = $&error1"
echo "ratio_err_pct = $&error2"
echo "ratio_err_pct = $&error3"
echo "ratio_err_pct = $&error4"
echo "ratio_err_pct = $&error5"
echo "ratio_err_pct = $&error6"
let deviation1 = 100 * (ratio1 / 10 - 1)
let deviation2 = 100 * (ratio2 / 4 - 1)
let deviation3 = 100 * (ratio3 / 1 - 1)
let deviation4 = 100 * (ratio4 / 5 - 1)
let deviation5 = 100 * (2 * ratio5 - 1)
let deviation6 = 100 * (6 * ratio6 - 1)
echo "deviation_pfet_1to10_pct = $&deviation1"
echo "deviation_nfet_1to4_pct = $&deviation2"
echo "deviation_nfet_1to1_pct = $&deviation3"
echo "deviation_nfet_1to5_pct = $&deviation4"
echo "deviation_pfet_2to1_pct = $&deviation5"
echo "deviation_pfet_6to1_pct = $&deviation6"
echo "ratio_pfet_1to10 = $&ratio1"
echo "ratio_nfet_1to4 = $&ratio2"
echo "ratio_nfet_1to1 = $&ratio3"
echo "ratio_nfet_1to5 = $&ratio4"
echo "ratio_pfet_2to1 = $&ratio5"
echo "ratio_pfet_6to1 = $&ratio6"
echo "out_mid_pfet_1to10_v = $middle1"
echo "out_mid_nfet_1to4_v = $middle2"
echo "out_mid_nfet_1to1_v = $middle3"
echo "out_mid_nfet_1to5_v = $middle4"
echo "out_mid_pfet_2to1_v = $middle5"
echo "out_mid_pfet_6to1_v = $middle6"
.endc
.end
