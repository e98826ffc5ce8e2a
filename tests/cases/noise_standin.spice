* stand-in for fc_csa in the noise bench: an ideal integrator with two noisy resistors on IN
.subckt fc_csa VDD VSS IN OUT TP TRIM0 TRIM1 IREF
EAMP OUT 0 0 IN 1e6
CF IN OUT 200f
RF IN OUT 1e12
RG IN 0 1e8
CINJ TP IN 40f
RIREF IREF 0 1k
.ends
