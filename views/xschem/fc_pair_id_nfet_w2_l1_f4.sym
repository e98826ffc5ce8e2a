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
L 4 80 -20 120 -20 {}
T {DA} 50 -35 0 0 0.15 0.15 {}
B 5 117.5 -22.5 122.5 -17.5 {name=DA dir=inout sim_pinnumber=1}
L 4 80 20 120 20 {}
T {DB} 50 5 0 0 0.15 0.15 {}
B 5 117.5 17.5 122.5 22.5 {name=DB dir=inout sim_pinnumber=2}
L 4 -80 -20 -120 -20 {}
T {GA} -75 -35 0 0 0.15 0.15 {}
B 5 -122.5 -22.5 -117.5 -17.5 {name=GA dir=in sim_pinnumber=3}
L 4 -80 20 -120 20 {}
T {GB} -75 5 0 0 0.15 0.15 {}
B 5 -122.5 17.5 -117.5 22.5 {name=GB dir=in sim_pinnumber=4}
L 4 -20 50 -20 80 {}
T {S} -30 30 0 0 0.15 0.15 {}
B 5 -22.5 77.5 -17.5 82.5 {name=S dir=inout sim_pinnumber=5}
L 4 20 50 20 80 {}
T {VSS} 10 30 0 0 0.15 0.15 {}
B 5 17.5 77.5 22.5 82.5 {name=VSS dir=inout sim_pinnumber=6}
