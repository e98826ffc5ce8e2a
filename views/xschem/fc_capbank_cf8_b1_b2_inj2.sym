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
L 4 -80 0 -120 0 {}
T {TOP} -75 -15 0 0 0.15 0.15 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=TOP dir=inout sim_pinnumber=1}
L 4 80 -40 120 -40 {}
T {CF0} 50 -55 0 0 0.15 0.15 {}
B 5 117.5 -42.5 122.5 -37.5 {name=CF0 dir=inout sim_pinnumber=2}
L 4 80 -20 120 -20 {}
T {B0} 50 -35 0 0 0.15 0.15 {}
B 5 117.5 -22.5 122.5 -17.5 {name=B0 dir=inout sim_pinnumber=3}
L 4 80 0 120 0 {}
T {B1} 50 -15 0 0 0.15 0.15 {}
B 5 117.5 -2.5 122.5 2.5 {name=B1 dir=inout sim_pinnumber=4}
L 4 80 20 120 20 {}
T {INJ} 50 5 0 0 0.15 0.15 {}
B 5 117.5 17.5 122.5 22.5 {name=INJ dir=inout sim_pinnumber=5}
L 4 -20 50 -20 80 {}
T {DUM} -30 30 0 0 0.15 0.15 {}
B 5 -22.5 77.5 -17.5 82.5 {name=DUM dir=inout sim_pinnumber=6}
L 4 20 50 20 80 {}
T {VSS} 10 30 0 0 0.15 0.15 {}
B 5 17.5 77.5 22.5 82.5 {name=VSS dir=inout sim_pinnumber=7}
