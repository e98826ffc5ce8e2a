* fc_csa with a device of a model that no kit holds
.subckt fc_csa VDD VSS IN OUT TP TRIM0 TRIM1 IREF
XM1 OUT IN VSS VSS nokit_nfet W=1 L=1
.ends fc_csa
