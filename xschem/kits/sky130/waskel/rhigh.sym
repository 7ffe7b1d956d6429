v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=resistor
format="@spiceprefix@name @@P @@M @@B @tcleval([waskel::xhigh_po\\\\ $instname\\\\ W]) L=@tcleval([waskel::um\\\\ $instname\\\\ L]) m=@tcleval([waskel::count\\\\ $instname\\\\ m])"
template="name=R1 W=width_um L=length_um m=1 spiceprefix=X"
}
V {}
S {}
E {}
L 4 0 -30 0 -20 {}
L 4 0 -20 7.5 -15 {}
L 4 7.5 -15 -7.5 -5 {}
L 4 -7.5 -5 7.5 5 {}
L 4 7.5 5 -7.5 15 {}
L 4 -7.5 15 0 20 {}
L 4 0 20 0 30 {}
L 4 12.5 0 20 0 {}
L 4 12.5 -20 12.5 20 {}
B 5 -2.5 -32.5 2.5 -27.5 {name=P dir=inout}
B 5 -2.5 27.5 2.5 32.5 {name=M dir=inout}
B 5 17.5 -2.5 22.5 2.5 {name=B dir=in}
T {@name} 25 -27.5 0 0 0.2 0.2 {}
T {@W / @L} 25 -12.5 0 0 0.15 0.15 {}
T {m=@m} 25 5 0 0 0.15 0.15 {}
T {rhigh: sky130_fd_pr__res_xhigh_po_W, W picks the model} -40 35 0 0 0.1 0.1 {}
