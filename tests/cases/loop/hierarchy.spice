* M1 inside a row subcircuit, the capacitor array on IN with no gate in it
.subckt row D G S B
XF1 D G S B sky130_fd_pr__nfet_01v8 W=10 L=0.15 nf=1
XF2 D G S B sky130_fd_pr__nfet_01v8 W=10 L=0.15 nf=1
XD1 B B B B sky130_fd_pr__nfet_01v8 W=10 L=0.15 nf=1
.ends row
.subckt bank TOP BOT
XC1 TOP BOT sky130_fd_pr__cap_mim_m3_1 W=3.02 L=3.02
.ends bank
.subckt fc_csa VDD VSS IN OUT TP TRIM0 TRIM1 IREF
XROW N1 IN VSS VSS row
XBANK IN OUT bank
XMF IN VSS OUT VDD sky130_fd_pr__pfet_01v8 W=1 L=2.5 nf=1
.ends fc_csa
