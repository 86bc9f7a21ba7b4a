v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -60 -10 60 -10 60 80 -60 80 -60 -10 {}
L 7 -80 10 -60 10 {}
B 5 -82.5 7.5 -77.5 12.5 {name=A dir=inout sim_pinnumber=1}
T {A} -55 6 0 0 0.2 0.2 {}
L 7 -80 30 -60 30 {}
B 5 -82.5 27.5 -77.5 32.5 {name=B dir=inout sim_pinnumber=2}
T {B} -55 26 0 0 0.2 0.2 {}
L 7 -80 50 -60 50 {}
B 5 -82.5 47.5 -77.5 52.5 {name=C dir=inout sim_pinnumber=3}
T {C} -55 46 0 0 0.2 0.2 {}
L 7 80 10 60 10 {}
B 5 77.5 7.5 82.5 12.5 {name=Y dir=inout sim_pinnumber=4}
T {Y} 55 6 0 1 0.2 0.2 {}
L 7 80 30 60 30 {}
B 5 77.5 27.5 82.5 32.5 {name=VDD dir=inout sim_pinnumber=5}
T {VDD} 55 26 0 1 0.2 0.2 {}
L 7 80 50 60 50 {}
B 5 77.5 47.5 82.5 52.5 {name=VSS dir=inout sim_pinnumber=6}
T {VSS} 55 46 0 1 0.2 0.2 {}
T {@symname} 0 85 0 0 0.2 0.2 {hcenter=true}
T {@name} 0 -25 0 0 0.2 0.2 {hcenter=true}
