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
L 4 0 120 0 140 {}
L 4 -100 -80 -80 -80 {}
L 4 -100 -40 -80 -40 {}
L 4 -100 0 -80 0 {}
L 4 -100 40 -80 40 {}
L 4 -100 80 -80 80 {}
L 4 80 -40 100 -40 {}
L 4 80 0 100 0 {}
L 4 80 40 100 40 {}
B 5 -102.5 -82.5 -97.5 -77.5 {name=VA dir=inout sim_pinnumber=1}
B 5 -102.5 -42.5 -97.5 -37.5 {name=VB dir=inout sim_pinnumber=2}
B 5 -102.5 -2.5 -97.5 2.5 {name=VE2 dir=inout sim_pinnumber=3}
B 5 -102.5 37.5 -97.5 42.5 {name=TA dir=inout sim_pinnumber=4}
B 5 -102.5 77.5 -97.5 82.5 {name=TB dir=inout sim_pinnumber=5}
B 5 97.5 -42.5 102.5 -37.5 {name=VREF dir=inout sim_pinnumber=6}
B 5 97.5 -2.5 102.5 2.5 {name=ST dir=inout sim_pinnumber=7}
B 5 97.5 37.5 102.5 42.5 {name=MS dir=inout sim_pinnumber=8}
B 5 -2.5 137.5 2.5 142.5 {name=VSS dir=inout sim_pinnumber=9}
T {@symname} -35 -10 0 0 0.3 0.3 {}
T {@name} 85 -120 0 0 0.2 0.2 {}
T {VA} -75 -87 0 0 0.2 0.2 {}
T {VB} -75 -47 0 0 0.2 0.2 {}
T {VE2} -75 -7 0 0 0.2 0.2 {}
T {TA} -75 33 0 0 0.2 0.2 {}
T {TB} -75 73 0 0 0.2 0.2 {}
T {VREF} 35 -47 0 0 0.2 0.2 {}
T {ST} 55 -7 0 0 0.2 0.2 {}
T {MS} 55 33 0 0 0.2 0.2 {}
T {VSS} -12 100 0 0 0.2 0.2 {}
