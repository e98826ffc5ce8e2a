* fc_csa stand-in: gain 1e4, Cf 160 fF with bits of 20 and 40 fF, and a 10 Mohm reset
.subckt fc_csa VDD VSS IN OUT TP TRIM0 TRIM1 IREF
EAMP OUT 0 0 IN 1e4
CF IN OUT 160f
RF IN OUT 10meg
* a bit's plate follows OUT when its trim input is high and sits at ground when low
C0 IN P0 20f
B0 P0 0 V=V(OUT)*V(TRIM0)/1.8
C1 IN P1 40f
B1 P1 0 V=V(OUT)*V(TRIM1)/1.8
CINJ TP IN 40f
RIREF IREF 0 100k
.ends fc_csa
