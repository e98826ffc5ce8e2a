.subckt fc_pair_cc_nfet_w2_l1_f4 DA DB GA GB S VSS
XMD1 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1
XMA1 DA GA S VSS sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1
XMB1 DB GB S VSS sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1
XMB2 DB GB S VSS sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1
XMA2 DA GA S VSS sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1
XMD2 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1
XMD3 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1
XMB3 DB GB S VSS sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1
XMA3 DA GA S VSS sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1
XMA4 DA GA S VSS sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1
XMB4 DB GB S VSS sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1
XMD4 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1
.ends
