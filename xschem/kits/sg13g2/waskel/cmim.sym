v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=capacitor
format="@spiceprefix@name @@TOP @@BOT cap_cmim w=@tcleval([waskel::metres\\\\ $instname\\\\ W]) l=@tcleval([waskel::metres\\\\ $instname\\\\ L]) m=@tcleval([waskel::count\\\\ $instname\\\\ m])"
template="name=C1 W=width_um L=length_um m=1 spiceprefix=X"
}
V {}
S {}
E {}
L 4 0 -30 0 -5 {}
L 4 -12.5 -5 12.5 -5 {}
L 4 -12.5 5 12.5 5 {}
L 4 0 5 0 30 {}
B 5 -2.5 -32.5 2.5 -27.5 {name=TOP dir=inout}
B 5 -2.5 27.5 2.5 32.5 {name=BOT dir=inout}
T {TOP} 5 -25 0 0 0.1 0.1 {}
T {BOT} 5 15 0 0 0.1 0.1 {}
T {@name} 20 -20 0 0 0.2 0.2 {}
T {@W / @L} 20 -5 0 0 0.15 0.15 {}
T {m=@m} 20 7.5 0 0 0.15 0.15 {}
T {cmim: sg13g2 cap_cmim, W and L from um to metres} -40 35 0 0 0.1 0.1 {}
