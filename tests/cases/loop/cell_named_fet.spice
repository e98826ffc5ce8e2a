* a library cell whose name holds nfet, with IN on its second port, is no transistor
.subckt fc_mirror_id_nfet_w3p15_l2_1to5 IN OUT G VC VSS
XMU OUT G VSS VSS sky130_fd_pr__nfet_01v8 W=3.15 L=2 nf=1
.ends
.subckt fc_csa VDD VSS IN OUT TP TRIM0 TRIM1 IREF
XM1 N1 IN VSS VSS sky130_fd_pr__nfet_01v8 W=10 L=0.15 nf=1 m=205
XBN IREF IN IREF VCX VSS fc_mirror_id_nfet_w3p15_l2_1to5
XMF IN VSS OUT VDD sky130_fd_pr__pfet_01v8 W=1 L=2.5 nf=1
.ends
