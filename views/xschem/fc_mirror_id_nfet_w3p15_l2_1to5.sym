v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=primitive
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -50 80 -50 {}
L 4 80 -50 80 50 {}
L 4 80 50 -80 50 {}
L 4 -80 50 -80 -50 {}
T {@symname} -75 -45 0 0 0.2 0.2 {}
T {@name} -75 -75 0 0 0.2 0.2 {}
L 4 -80 -20 -120 -20 {}
T {IN} -75 -35 0 0 0.15 0.15 {}
B 5 -122.5 -22.5 -117.5 -17.5 {name=IN dir=inout sim_pinnumber=1}
L 4 80 -20 120 -20 {}
T {OUT} 50 -35 0 0 0.15 0.15 {}
B 5 117.5 -22.5 122.5 -17.5 {name=OUT dir=inout sim_pinnumber=2}
L 4 -80 20 -120 20 {}
T {G} -75 5 0 0 0.15 0.15 {}
B 5 -122.5 17.5 -117.5 22.5 {name=G dir=in sim_pinnumber=3}
L 4 80 20 120 20 {}
T {VC} 50 5 0 0 0.15 0.15 {}
B 5 117.5 17.5 122.5 22.5 {name=VC dir=in sim_pinnumber=4}
L 4 0 50 0 80 {}
T {VSS} -10 30 0 0 0.15 0.15 {}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout sim_pinnumber=5}
