v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=diode
format="@spiceprefix@name @@A @@A @@C @@C npn13G2 m=@tcleval([waskel::count\\\\ $instname\\\\ m])"
template="name=Q1 m=1 spiceprefix=X"
}
V {}
S {}
E {}
L 4 0 -30 0 -10 {}
L 4 0 10 0 30 {}
L 4 -10 -10 10 -10 {}
L 4 -10 -10 0 10 {}
L 4 10 -10 0 10 {}
L 4 -10 10 10 10 {}
B 5 -2.5 -32.5 2.5 -27.5 {name=A dir=inout}
B 5 -2.5 27.5 2.5 32.5 {name=C dir=inout}
T {@name} 15 -15 0 0 0.2 0.2 {}
T {m=@m} 15 0 0 0 0.2 0.2 {}
T {qdiode: sg13g2 npn13G2, collector and base on A, emitter and substrate on C} -60 35 0 0 0.1 0.1 {}
