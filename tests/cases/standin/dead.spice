* stand-in CSA: the output does not move
.subckt fc_csa VDD VSS IN OUT TP TRIM0 TRIM1 IREF
VBASE OUT VSS 0.9
RTP TP VSS 1meg
RIN IN VSS 1meg
RREF IREF VSS 10k
.ends fc_csa
