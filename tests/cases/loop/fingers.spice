* flat extracted netlist, lower case, IN split in pieces, one finger line continued
.subckt fc_csa vdd vss in out tp trim0 trim1 iref
x0 n1 in vss vss sky130_fd_pr__nfet_01v8 ad=2.9 pd=20.58 as=2.9 ps=20.58 w=10 l=0.15
x1 n1 in__1 vss vss sky130_fd_pr__nfet_01v8 ad=2.9 pd=20.58 as=2.9 ps=20.58 w=10 l=0.15
x2 n1 in__2 vss vss
+ sky130_fd_pr__nfet_01v8 ad=2.9 pd=20.58 as=2.9 ps=20.58 w=10 l=0.15
x3 in vbb nb1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=10
x4 n1 input vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15
r0 in in__1 12.5
r1 in__1 in__2 7.1
c0 in vss 3.2f
c1 in__1 out 0.4f
.ends
