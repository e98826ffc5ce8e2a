* a netlist without fc_csa
.subckt fc_ota VDD VSS INP INN OUTP OUTN VCM PH1 PH2 IREF
XM1 X INP T VSS sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1
.ends fc_ota
