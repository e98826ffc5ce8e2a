.subckt fc_pair_id_pfet_w2_l1_f4 DA DB GA GB S VDD VSS
XMD1 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=2 nf=1
XMA1 DA GA S VDD sky130_fd_pr__pfet_01v8 L=1 W=2 nf=1
XMB1 DB GB S VDD sky130_fd_pr__pfet_01v8 L=1 W=2 nf=1
XMA2 DA GA S VDD sky130_fd_pr__pfet_01v8 L=1 W=2 nf=1
XMB2 DB GB S VDD sky130_fd_pr__pfet_01v8 L=1 W=2 nf=1
XMA3 DA GA S VDD sky130_fd_pr__pfet_01v8 L=1 W=2 nf=1
XMB3 DB GB S VDD sky130_fd_pr__pfet_01v8 L=1 W=2 nf=1
XMA4 DA GA S VDD sky130_fd_pr__pfet_01v8 L=1 W=2 nf=1
XMB4 DB GB S VDD sky130_fd_pr__pfet_01v8 L=1 W=2 nf=1
XMD2 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=2 nf=1
.ends
