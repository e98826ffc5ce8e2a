v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -90 100 -90 {}
L 4 100 -90 100 90 {}
L 4 100 90 -100 90 {}
L 4 -100 90 -100 -90 {}
L 4 -40 -40 -40 40 {}
L 4 -40 -40 30 0 {}
L 4 -40 40 30 0 {}
L 4 0 -130 0 -90 {}
L 4 0 90 0 130 {}
L 4 -140 -60 -100 -60 {}
L 4 -140 -30 -100 -30 {}
L 4 -140 0 -100 0 {}
L 4 -140 30 -100 30 {}
L 4 -140 60 -100 60 {}
L 4 100 0 140 0 {}
B 5 -2.5 -132.5 2.5 -127.5 {name=VDD dir=inout sim_pinnumber=1}
B 5 -2.5 127.5 2.5 132.5 {name=VSS dir=inout sim_pinnumber=2}
B 5 -142.5 -62.5 -137.5 -57.5 {name=IN dir=in sim_pinnumber=3}
B 5 137.5 -2.5 142.5 2.5 {name=OUT dir=out sim_pinnumber=4}
B 5 -142.5 -32.5 -137.5 -27.5 {name=TP dir=in sim_pinnumber=5}
B 5 -142.5 -2.5 -137.5 2.5 {name=TRIM0 dir=in sim_pinnumber=6}
B 5 -142.5 27.5 -137.5 32.5 {name=TRIM1 dir=in sim_pinnumber=7}
B 5 -142.5 57.5 -137.5 62.5 {name=IREF dir=in sim_pinnumber=8}
T {@symname} -95 -115 0 0 0.2 0.2 {}
T {@name} -95 95 0 0 0.2 0.2 {}
T {VDD} 5 -85 0 0 0.15 0.15 {}
T {VSS} 5 72 0 0 0.15 0.15 {}
T {IN} -95 -67 0 0 0.15 0.15 {}
T {TP} -95 -37 0 0 0.15 0.15 {}
T {TRIM0} -95 -7 0 0 0.15 0.15 {}
T {TRIM1} -95 23 0 0 0.15 0.15 {}
T {IREF} -95 53 0 0 0.15 0.15 {}
T {OUT} 95 -7 0 1 0.15 0.15 {}
