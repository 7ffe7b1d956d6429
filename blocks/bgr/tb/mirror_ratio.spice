* bgr_mirror ratio bench
*------------------------------------------------------------------------------
* mirror_ratio.spice  Current ratios of the core mirror's three legs
*------------------------------------------------------------------------------

x1    VDD PG VA VB VREF SUT SUK bgr_mirror
Vdd   VDD   0  {vdd}

* Working voltages of bgr at tt 27 C (signoff sim op --schematic), straight lines
* through its operating points at -40 and 125 C
Bpg   PGW   0    V={0.50176+0.0011727*(temper-27)}
Bva   VAW   0    V={0.68661-0.0018336*(temper-27)}
Bvb   VBW   0    V={0.68660-0.0018336*(temper-27)}
Bvref VREFW 0    V={0.60498-0.0000122*(temper-27)}
Bsut  SUTW  0    V={1.41702-0.0025029*(temper-27)}

* gate step, and the legs' currents
Vpg   PG    PGW  0
Vva   VA    VAW  0
Vvb   VB    VBW  0
Vvref VREF  VREFW 0
Vsut  SUT   SUTW 0
Vsuk  SUK   VDD  0

.control
set num_threads=1

* leg currents and ratios at the working point
op
let p1_ua       = i(vva) * 1e6
let p2_ua       = i(vvb) * 1e6
let p3_ua       = i(vvref) * 1e6
let p2_p1_ratio = p2_ua / p1_ua
let p3_p1_ratio = p3_ua / p1_ua
print p1_ua p2_ua p3_ua p2_p1_ratio p3_p1_ratio
set p1_ua = $&p1_ua
set p2_ua = $&p2_ua
set p3_ua = $&p3_ua

* gm / I of each whole leg, from a 2 mV step of PG centred on the working point
alter vpg dc = -1e-3
op
let p1_low_ua = i(vva) * 1e6
let p2_low_ua = i(vvb) * 1e6
let p3_low_ua = i(vvref) * 1e6
set p1_low_ua = $&p1_low_ua
set p2_low_ua = $&p2_low_ua
set p3_low_ua = $&p3_low_ua
alter vpg dc = 1e-3
op
let p1_gm_per_a = ($p1_low_ua - i(vva) * 1e6) / 2e-3 / $p1_ua
let p2_gm_per_a = ($p2_low_ua - i(vvb) * 1e6) / 2e-3 / $p2_ua
let p3_gm_per_a = ($p3_low_ua - i(vvref) * 1e6) / 2e-3 / $p3_ua
print p1_gm_per_a p2_gm_per_a p3_gm_per_a
.endc
.end
