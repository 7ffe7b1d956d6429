v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -60 80 -60 {}
L 4 80 -60 80 60 {}
L 4 80 60 -80 60 {}
L 4 -80 60 -80 -60 {}
L 4 0 -80 0 -60 {}
L 4 0 60 0 80 {}
L 4 80 -20 100 -20 {}
L 4 80 20 100 20 {}
L 4 -100 -20 -80 -20 {}
L 4 -100 20 -80 20 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=VDD dir=inout sim_pinnumber=1}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout sim_pinnumber=2}
B 5 97.5 -22.5 102.5 -17.5 {name=VREF dir=inout sim_pinnumber=3}
B 5 97.5 17.5 102.5 22.5 {name=IPTAT dir=inout sim_pinnumber=4}
B 5 -102.5 -22.5 -97.5 -17.5 {name=AOUT dir=inout sim_pinnumber=5}
B 5 -102.5 17.5 -97.5 22.5 {name=PG dir=inout sim_pinnumber=6}
T {@symname} -40 -10 0 0 0.3 0.3 {}
T {@name} 85 -80 0 0 0.2 0.2 {}
T {VDD} -12 -55 0 0 0.2 0.2 {}
T {VSS} -12 40 0 0 0.2 0.2 {}
T {VREF} 42 -27 0 0 0.2 0.2 {}
T {IPTAT} 35 13 0 0 0.2 0.2 {}
T {AOUT} -75 -27 0 0 0.2 0.2 {}
T {PG} -75 13 0 0 0.2 0.2 {}
