v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {no_figure: Half of the supply from a divider of two equal resistors} -40 -260 0 0 0.4 0.4 {}
C {devices/code_shown.sym} -40 0 0 0 {name=DIVIDER
only_toplevel=false
value="* divider at half of VDD
V1 in 0 CACE\{vdd\}
R1 in out 1k
R2 out 0 1k
.control
set num_threads=1
op
let vout = v(out)
let iin_ua = -i(v1) * 1e6
print vout iin_ua
.endc
"}
