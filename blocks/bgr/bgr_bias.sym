v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -80 80 -80 {}
L 4 80 -80 80 80 {}
L 4 80 80 -80 80 {}
L 4 -80 80 -80 -80 {}
L 4 0 -100 0 -80 {}
L 4 0 80 0 100 {}
L 4 -100 -40 -80 -40 {}
L 4 -100 0 -80 0 {}
L 4 -100 40 -80 40 {}
L 4 80 -20 100 -20 {}
L 4 80 20 100 20 {}
B 5 -2.5 -102.5 2.5 -97.5 {name=VDD dir=inout sim_pinnumber=1}
B 5 -2.5 97.5 2.5 102.5 {name=VSS dir=inout sim_pinnumber=2}
B 5 -102.5 -42.5 -97.5 -37.5 {name=PB dir=inout sim_pinnumber=3}
B 5 -102.5 -2.5 -97.5 2.5 {name=MG dir=inout sim_pinnumber=4}
B 5 -102.5 37.5 -97.5 42.5 {name=MS dir=inout sim_pinnumber=5}
B 5 97.5 -22.5 102.5 -17.5 {name=IPTAT dir=inout sim_pinnumber=6}
B 5 97.5 17.5 102.5 22.5 {name=SUW dir=inout sim_pinnumber=7}
T {@symname} -35 -10 0 0 0.3 0.3 {}
T {@name} 85 -100 0 0 0.2 0.2 {}
T {VDD} -12 -75 0 0 0.2 0.2 {}
T {VSS} -12 60 0 0 0.2 0.2 {}
T {PB} -75 -47 0 0 0.2 0.2 {}
T {MG} -75 -7 0 0 0.2 0.2 {}
T {MS} -75 33 0 0 0.2 0.2 {}
T {IPTAT} 35 -27 0 0 0.2 0.2 {}
T {SUW} 47 13 0 0 0.2 0.2 {}
