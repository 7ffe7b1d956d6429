v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -40 60 -40 {}
L 4 60 -40 60 40 {}
L 4 60 40 -60 40 {}
L 4 -60 40 -60 -40 {}
L 4 -30 -60 -30 -40 {}
L 4 30 -60 30 -40 {}
L 4 0 40 0 60 {}
B 5 -32.5 -62.5 -27.5 -57.5 {name=E1 dir=inout sim_pinnumber=1}
B 5 27.5 -62.5 32.5 -57.5 {name=E8 dir=inout sim_pinnumber=2}
B 5 -2.5 57.5 2.5 62.5 {name=VSS dir=inout sim_pinnumber=3}
T {@symname} -45 -10 0 0 0.25 0.25 {}
T {@name} 65 -55 0 0 0.2 0.2 {}
T {E1} -40 -35 0 0 0.2 0.2 {}
T {E8} 20 -35 0 0 0.2 0.2 {}
T {VSS} -12 20 0 0 0.2 0.2 {}
