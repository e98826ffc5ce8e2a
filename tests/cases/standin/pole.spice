* stand-in CSA: the test pulse times standin_gain through a single pole of standin_tau, baseline 0.9 V
.subckt fc_csa VDD VSS IN OUT TP TRIM0 TRIM1 IREF
EGAIN A VSS TP VSS {standin_gain}
RPOLE A B 1k
CPOLE B VSS {standin_tau / 1k}
VBASE BASE VSS 0.9
EOUT OUT BASE B VSS 1
RIN IN VSS 1meg
RREF IREF VSS 10k
.ends fc_csa
