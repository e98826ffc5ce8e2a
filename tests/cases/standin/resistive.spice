* stand-in CSA: 300 uA from VDD, IREF into 10 kohm, OUT at 0.9 V plus ten times the voltage of IN on 1 Mohm
.subckt fc_csa VDD VSS IN OUT TP TRIM0 TRIM1 IREF
ISUPPLY VDD VSS 300u
RIN IN VSS 1meg
VBASE BASE VSS 0.9
EOUT OUT BASE IN VSS 10
RTP TP VSS 1meg
RREF IREF VSS 10k
.ends fc_csa
