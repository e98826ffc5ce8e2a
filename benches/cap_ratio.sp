* capacitance ratio of the MiM arrays of the library
* TOP is driven with 1 V AC and every group net is held at AC ground by a
* 0 V source, so the current in that source reads the TOP-to-group
* capacitance alone. Dummy nets go to VSS. The unit is the total of an array
* over its active units, and ratio_err_pct is the worst group of each array.

VSS vss 0 0

* FRONT-END ARRAY: CF0 = 4, B0 = 1, B1 = 2, INJ = 1
VTOP1 top1 0 DC 0 AC 1
VCF0 cf0 0 0
VB01 b01 0 0
VB11 b11 0 0
VINJ inj 0 0
X1 top1 cf0 b01 b11 inj vss vss fc_capbank_cf4_b1_b2_inj1

* BINARY ARRAY: B0 = 1, B1 = 2, B2 = 4
VTOP2 top2 0 DC 0 AC 1
VB02 b02 0 0
VB12 b12 0 0
VB22 b22 0 0
X2 top2 b02 b12 b22 vss vss fc_capbank_b1_b2_b4

.control
ac lin 1 1meg 1meg
let scale = 1e15 / (2 * pi * 1e6)

* FRONT-END ARRAY
let cf0_ff = mag(i(vcf0)) * scale
let fe_b0_ff = mag(i(vb01)) * scale
let fe_b1_ff = mag(i(vb11)) * scale
let inj_ff = mag(i(vinj)) * scale
let fe_unit_ff = (cf0_ff + fe_b0_ff + fe_b1_ff + inj_ff) / 8
let e1 = abs(cf0_ff / (4 * fe_unit_ff) - 1)
let e2 = abs(fe_b0_ff / fe_unit_ff - 1)
let e3 = abs(fe_b1_ff / (2 * fe_unit_ff) - 1)
let e4 = abs(inj_ff / fe_unit_ff - 1)
let e12 = (e1 + e2 + abs(e1 - e2)) / 2
let e34 = (e3 + e4 + abs(e3 - e4)) / 2
let fe_err_pct = 50 * (e12 + e34 + abs(e12 - e34))
echo "cf0_ff = $&cf0_ff"
echo "fe_b0_ff = $&fe_b0_ff"
echo "fe_b1_ff = $&fe_b1_ff"
echo "inj_ff = $&inj_ff"
echo "fe_unit_ff = $&fe_unit_ff"
echo "ratio_err_pct = $&fe_err_pct"

* BINARY ARRAY
let bin_b0_ff = mag(i(vb02)) * scale
let bin_b1_ff = mag(i(vb12)) * scale
let bin_b2_ff = mag(i(vb22)) * scale
let bin_unit_ff = (bin_b0_ff + bin_b1_ff + bin_b2_ff) / 7
let f1 = abs(bin_b0_ff / bin_unit_ff - 1)
let f2 = abs(bin_b1_ff / (2 * bin_unit_ff) - 1)
let f3 = abs(bin_b2_ff / (4 * bin_unit_ff) - 1)
let f12 = (f1 + f2 + abs(f1 - f2)) / 2
let bin_err_pct = 50 * (f12 + f3 + abs(f12 - f3))
echo "bin_b0_ff = $&bin_b0_ff"
echo "bin_b1_ff = $&bin_b1_ff"
echo "bin_b2_ff = $&bin_b2_ff"
echo "bin_unit_ff = $&bin_unit_ff"
echo "ratio_err_pct = $&bin_err_pct"
.endc
.end
