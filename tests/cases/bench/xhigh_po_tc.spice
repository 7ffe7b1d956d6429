* xhigh_po resistance at -40 and 125 C
*------------------------------------------------------------------------------
* xhigh_po_tc.spice  Temperature coefficient of the high-ohmic poly
*------------------------------------------------------------------------------
Vdd VDD 0 {vdd}
XR1 VDD 0 0 sky130_fd_pr__res_xhigh_po_0p69 l=20 mult=1
.dc temp -40 125 165
.control
set num_threads=1
run
let r_ohm     = -v(vdd) / i(vdd)
let r_cold    = r_ohm[0]
let r_hot     = r_ohm[1]
let hot_ratio = r_hot / r_cold
print r_cold r_hot hot_ratio
.endc
.end
