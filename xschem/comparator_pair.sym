v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -60 -10 60 -10 60 100 -60 100 -60 -10 {}
L 7 -80 10 -60 10 {}
B 5 -82.5 7.5 -77.5 12.5 {name=BA dir=inout sim_pinnumber=3}
T {BA} -55 6 0 0 0.2 0.2 {}
L 7 -80 30 -60 30 {}
B 5 -82.5 27.5 -77.5 32.5 {name=BB dir=inout sim_pinnumber=4}
T {BB} -55 26 0 0 0.2 0.2 {}
L 7 80 10 60 10 {}
B 5 77.5 7.5 82.5 12.5 {name=CA dir=inout sim_pinnumber=1}
T {CA} 55 6 0 1 0.2 0.2 {}
L 7 80 30 60 30 {}
B 5 77.5 27.5 82.5 32.5 {name=CB dir=inout sim_pinnumber=2}
T {CB} 55 26 0 1 0.2 0.2 {}
L 7 80 50 60 50 {}
B 5 77.5 47.5 82.5 52.5 {name=E dir=inout sim_pinnumber=5}
T {E} 55 46 0 1 0.2 0.2 {}
L 7 80 70 60 70 {}
B 5 77.5 67.5 82.5 72.5 {name=VSS dir=inout sim_pinnumber=6}
T {VSS} 55 66 0 1 0.2 0.2 {}
T {@symname} 0 105 0 0 0.2 0.2 {hcenter=true}
T {@name} 0 -25 0 0 0.2 0.2 {hcenter=true}
