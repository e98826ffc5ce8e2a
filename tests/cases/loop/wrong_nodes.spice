* an instance gives the row subcircuit three nodes of its four
.subckt row D G S B
XF1 D G S B sky130_fd_pr__nfet_01v8 W=10 L=0.15 nf=1
.ends row
.subckt fc_csa VDD VSS IN OUT TP TRIM0 TRIM1 IREF
XROW N1 IN VSS row
.ends fc_csa
