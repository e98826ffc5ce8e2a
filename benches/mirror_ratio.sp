* output current of every cascoded mirror against its ratio
* Each mirror runs as a wide-swing cascode: G is tied to IN and VC sits
* 0.3 V from G toward the far rail. The output range is found first, as the
* voltage where the output current leaves a 1% band of its value at half the
* supply, and OUT is then held at the middle of that range for the ratio.

VDD vdd 0 {vdd}
VSS vss 0 0

* PFET 1:10, 2 UA A UNIT
IREF1 in1 vss 2u
VC1 in1 vc1 0.3
VOUT1 out1 0 {vdd/2}
X1 in1 out1 in1 vc1 vdd vss fc_mirror_cc_pfet_w2_l2_1to10

* NFET 1:4, 5 UA A UNIT
IREF2 vdd in2 5u
VC2 vc2 in2 0.3
VOUT2 out2 0 {vdd/2}
X2 in2 out2 in2 vc2 vss fc_mirror_cc_nfet_w2_l2_1to4

* NFET 1:1, 5 UA A UNIT
IREF3 vdd in3 5u
VC3 vc3 in3 0.3
VOUT3 out3 0 {vdd/2}
X3 in3 out3 in3 vc3 vss fc_mirror_id_nfet_w2_l2_1to1

.control
op
let edge = 0.99 * i(vout1)
set edge1 = $&edge
let edge = 0.99 * i(vout2)
set edge2 = $&edge
let edge = 0.99 * i(vout3)
set edge3 = $&edge
let supply = v(vdd)
set supply = $&supply

* OUTPUT RANGE
dc VOUT1 0 $supply 0.005
meas dc top1 when i(vout1) = $edge1 cross = last
echo "out_top_pfet_1to10_v = $&top1"
let middle = top1 / 2
set middle1 = $&middle
dc VOUT2 0 $supply 0.005
meas dc floor2 when i(vout2) = $edge2 cross = 1
echo "out_floor_nfet_1to4_v = $&floor2"
let middle = (floor2 + $supply) / 2
set middle2 = $&middle
dc VOUT3 0 $supply 0.005
meas dc floor3 when i(vout3) = $edge3 cross = 1
echo "out_floor_nfet_1to1_v = $&floor3"
let middle = (floor3 + $supply) / 2
set middle3 = $&middle

* RATIO AT MID RANGE
alter VOUT1 dc = $middle1
alter VOUT2 dc = $middle2
alter VOUT3 dc = $middle3
op
let ratio1 = i(vout1) / 2u
let ratio2 = -i(vout2) / 5u
let ratio3 = -i(vout3) / 5u
let error1 = 100 * abs(ratio1 / 10 - 1)
let error2 = 100 * abs(ratio2 / 4 - 1)
let error3 = 100 * abs(ratio3 / 1 - 1)
echo "ratio_err_pct = $&error1"
echo "ratio_err_pct = $&error2"
echo "ratio_err_pct = $&error3"
let deviation1 = 100 * (ratio1 / 10 - 1)
let deviation2 = 100 * (ratio2 / 4 - 1)
let deviation3 = 100 * (ratio3 / 1 - 1)
echo "deviation_pfet_1to10_pct = $&deviation1"
echo "deviation_nfet_1to4_pct = $&deviation2"
echo "deviation_nfet_1to1_pct = $&deviation3"
echo "ratio_pfet_1to10 = $&ratio1"
echo "ratio_nfet_1to4 = $&ratio2"
echo "ratio_nfet_1to1 = $&ratio3"
echo "out_mid_pfet_1to10_v = $middle1"
echo "out_mid_nfet_1to4_v = $middle2"
echo "out_mid_nfet_1to1_v = $middle3"
.endc
.end
