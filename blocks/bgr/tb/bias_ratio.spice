* bgr_bias ratio bench
*------------------------------------------------------------------------------
* bias_ratio.spice  Current ratio of the beta-multiplier's NMOS pair
*------------------------------------------------------------------------------

x1    VDD VSS PB MG MS IPTAT SUW bgr_bias
Vdd   VDD   0  {vdd}

* Working voltages of bgr at tt 27 C (signoff sim op --schematic), straight lines
* through its operating points at -40 and 125 C
Bpb   PBW   0    V={0.75102+0.0014248*(temper-27)}
Bmg   MGW   0    V={0.47675-0.0008115*(temper-27)}
Viptat IPTAT 0   0.9
Vsuw  SUW   VDD  0

* MS sits on ground rather than at its working voltage, so NM1 and NM2 see the same
* gate-source voltage and their currents stand at the nominal 1:8.
Vpb   PB    PBW  0
Vmg   MG    MGW  0
Vms   MS    0    0
Vss   VSS   0    0

.control
set num_threads=1

* Read NM2 at MS, which holds its source alone, and NM1 at VSS, which holds its source
* and the NMOS bodies. No PMOS terminal touches either net, so PMOS current cannot enter.
op
let nm1_ua        = i(vss) * 1e6
let nm2_ua        = i(vms) * 1e6
let nm2_nm1_ratio = nm2_ua / nm1_ua / 8
print nm1_ua nm2_ua nm2_nm1_ratio
set nm1_ua = $&nm1_ua
set nm2_ua = $&nm2_ua

* gm / I of each device, from a 2 mV step of MG centred on the working point
alter vmg dc = -1e-3
op
let nm1_low_ua = i(vss) * 1e6
let nm2_low_ua = i(vms) * 1e6
set nm1_low_ua = $&nm1_low_ua
set nm2_low_ua = $&nm2_low_ua
alter vmg dc = 1e-3
op
let nm1_gm_per_a = (i(vss) * 1e6 - $nm1_low_ua) / 2e-3 / $nm1_ua
let nm2_gm_per_a = (i(vms) * 1e6 - $nm2_low_ua) / 2e-3 / $nm2_ua
print nm1_gm_per_a nm2_gm_per_a
.endc
.end
