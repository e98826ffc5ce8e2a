* input offset of every differential pair of the library
* Each pair carries 10 uA a side into matched ideal loads, and an ideal
* high-gain loop drives GB until the drain currents are equal, so the
* offset is V(GB) - V(GA). signoff takes one value of a figure from each
* sample, so the row figure is the common-centroid nfet pair and the
* other pairs print figures of their own.

VDD vdd 0 {vdd}
VSS vss 0 0

* INTERDIGITATED NFET
VCM1 ga1 0 0.9
ITAIL1 s1 vss 20u
RLA1 vdd da1 40k
RLB1 vdd db1 40k
ELOOP1 gb1 ga1 da1 db1 -1000
X1 da1 db1 ga1 gb1 s1 vss fc_pair_id_nfet_w2_l1_f4

* COMMON-CENTROID NFET
VCM2 ga2 0 0.9
ITAIL2 s2 vss 20u
RLA2 vdd da2 40k
RLB2 vdd db2 40k
ELOOP2 gb2 ga2 da2 db2 -1000
X2 da2 db2 ga2 gb2 s2 vss fc_pair_cc_nfet_w2_l1_f4

* INTERDIGITATED PFET
VCM3 ga3 0 0.7
ITAIL3 vdd s3 20u
RLA3 da3 vss 40k
RLB3 db3 vss 40k
ELOOP3 gb3 ga3 da3 db3 -1000
X3 da3 db3 ga3 gb3 s3 vdd vss fc_pair_id_pfet_w2_l1_f4

* COMMON-CENTROID PFET
VCM4 ga4 0 0.7
ITAIL4 vdd s4 20u
RLA4 da4 vss 40k
RLB4 db4 vss 40k
ELOOP4 gb4 ga4 da4 db4 -1000
X4 da4 db4 ga4 gb4 s4 vdd vss fc_pair_cc_pfet_w2_l1_f4

.control
op
let offset1 = 1000 * (v(gb1) - v(ga1))
let offset2 = 1000 * (v(gb2) - v(ga2))
let offset3 = 1000 * (v(gb3) - v(ga3))
let offset4 = 1000 * (v(gb4) - v(ga4))
echo "offset_id_nfet_mv = $&offset1"
echo "offset_sigma_mv = $&offset2"
echo "offset_id_pfet_mv = $&offset3"
echo "offset_cc_pfet_mv = $&offset4"
let balance = 1000 * (v(da1) - v(db1))
echo "loop_residual_mv = $&balance"
.endc
.end
