* M1 alone on IN, with the reset and the sink on IN by their drains
.subckt fc_csa VDD VSS IN OUT TP TRIM0 TRIM1 IREF
XM1 N1 IN VSS VSS sky130_fd_pr__nfet_01v8 W=10 L=0.15 nf=1 m=205
XMB1 IN VBB VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=10 nf=1
XMF IN VSS OUT VDD sky130_fd_pr__pfet_01v8 W=1 L=2.5 nf=1
XCF IN OUT sky130_fd_pr__cap_mim_m3_1 W=3.02 L=3.02
.ends fc_csa
