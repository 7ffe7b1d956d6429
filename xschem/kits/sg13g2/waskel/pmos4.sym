v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=pmos
format="@spiceprefix@name @@D @@G @@S @@B sg13_lv_pmos w=@tcleval([waskel::metres\\\\ $instname\\\\ W]) l=@tcleval([waskel::metres\\\\ $instname\\\\ L]) m=@tcleval([waskel::count\\\\ $instname\\\\ m])"
template="name=M1 W=width_um L=length_um m=1 spiceprefix=X"
}
V {}
S {}
E {}
L 4 -20 0 -12.5 0 {}
A 4 -10 0 2.5 0 360 {}
L 4 -7.5 -15 -7.5 15 {}
L 4 0 -17.5 0 17.5 {}
L 4 0 -12.5 20 -12.5 {}
L 4 20 -30 20 -12.5 {}
L 4 0 12.5 20 12.5 {}
L 4 20 12.5 20 30 {}
L 4 0 0 20 0 {}
L 4 15 -16.25 10 -12.5 {}
L 4 15 -8.75 10 -12.5 {}
B 5 17.5 27.5 22.5 32.5 {name=D dir=inout}
B 5 -22.5 -2.5 -17.5 2.5 {name=G dir=in}
B 5 17.5 -32.5 22.5 -27.5 {name=S dir=inout}
B 5 17.5 -2.5 22.5 2.5 {name=B dir=in}
T {@name} 25 -27.5 0 0 0.2 0.2 {}
T {@W / @L} 25 -12.5 0 0 0.15 0.15 {}
T {m=@m} 25 5 0 0 0.15 0.15 {}
T {pmos4: sg13_lv_pmos, W and L from um to metres} -40 35 0 0 0.1 0.1 {}
