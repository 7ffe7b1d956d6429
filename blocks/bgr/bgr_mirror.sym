v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -120 80 -120 {}
L 4 80 -120 80 120 {}
L 4 80 120 -80 120 {}
L 4 -80 120 -80 -120 {}
L 4 0 -140 0 -120 {}
L 4 -100 0 -80 0 {}
L 4 80 -80 100 -80 {}
L 4 80 -40 100 -40 {}
L 4 80 0 100 0 {}
L 4 80 40 100 40 {}
L 4 80 80 100 80 {}
B 5 -2.5 -142.5 2.5 -137.5 {name=VDD dir=inout sim_pinnumber=1}
B 5 -102.5 -2.5 -97.5 2.5 {name=PG dir=inout sim_pinnumber=2}
B 5 97.5 -82.5 102.5 -77.5 {name=VA dir=inout sim_pinnumber=3}
B 5 97.5 -42.5 102.5 -37.5 {name=VB dir=inout sim_pinnumber=4}
B 5 97.5 -2.5 102.5 2.5 {name=VREF dir=inout sim_pinnumber=5}
B 5 97.5 37.5 102.5 42.5 {name=SUT dir=inout sim_pinnumber=6}
B 5 97.5 77.5 102.5 82.5 {name=SUK dir=inout sim_pinnumber=7}
T {@symname} -45 -10 0 0 0.3 0.3 {}
T {@name} 85 -140 0 0 0.2 0.2 {}
T {VDD} -12 -115 0 0 0.2 0.2 {}
T {PG} -75 -7 0 0 0.2 0.2 {}
T {VA} 52 -87 0 0 0.2 0.2 {}
T {VB} 52 -47 0 0 0.2 0.2 {}
T {VREF} 42 -7 0 0 0.2 0.2 {}
T {SUT} 47 33 0 0 0.2 0.2 {}
T {SUK} 47 73 0 0 0.2 0.2 {}
