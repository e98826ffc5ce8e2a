* fc_csa reduced to the devices that the sizing code models, under the schematic's names
.subckt bank TOP CF0 B0 B1 INJ DUM VSS
XC1 TOP CF0 sky130_fd_pr__cap_mim_m3_1 W=3.02 L=3.02
XC2 TOP CF0 sky130_fd_pr__cap_mim_m3_1 W=3.02 L=3.02 m=7
XC3 TOP B0 sky130_fd_pr__cap_mim_m3_1 W=3.02 L=3.02
XC4 TOP B1 sky130_fd_pr__cap_mim_m3_1 W=3.02 L=3.02
XC5 TOP B1 sky130_fd_pr__cap_mim_m3_1 W=3.02 L=3.02
XC6 TOP INJ sky130_fd_pr__cap_mim_m3_1 W=3.02 L=3.02 m=2
XC7 DUM DUM sky130_fd_pr__cap_mim_m3_1 W=3.02 L=3.02
.ends
.subckt fc_csa VDD VSS IN OUT TP TRIM0 TRIM1 IREF
XM1 N1 IN VSS VSS sky130_fd_pr__nfet_01v8 W=10 L=0.15 nf=1
+ m=205
XM1C FOLD VBC N1 VSS sky130_fd_pr__nfet_01v8 W=10 L=0.15 nf=1 m=17
XM2 FOLD VB2 VDD VDD sky130_fd_pr__pfet_01v8 W=10.45 L=2 nf=1 m=20
XM3 OUT VB3 FOLD VDD sky130_fd_pr__pfet_01v8 W=10 L=0.5 nf=1 m=4
XM4 OUT VB4 N4 VSS sky130_fd_pr__nfet_01v8 W=1.05 L=0.5 nf=1 m=5
XM5 N4 VB5 VSS VSS sky130_fd_pr__nfet_01v8 W=1.05 L=2 nf=1 m=5
XMB1 IN VBB NB1 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=10 nf=1
XMB2 NB1 VBB NB2 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=10 nf=1
XMB3 NB2 VBB VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=10 nf=1
XMBR VBB VBB VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=10 nf=1
XMF IN VSS OUT VDD sky130_fd_pr__pfet_01v8 W=1 L=2.5 nf=1
XCF IN OUT P0 P1 TP VSS VSS bank
XMSN0 P0 TRIM0 OUT VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1
XMSN1 P1 TRIM1 OUT VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1
.ends fc_csa
