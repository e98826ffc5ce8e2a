* the cell is cut off before its end
.subckt fc_csa VDD VSS IN OUT TP TRIM0 TRIM1 IREF
XM1 N1 IN VSS VSS sky130_fd_pr__nfet_01v8 W=10 L=0.15 nf=1 m=205
