* bgr_amp operating point bench
*------------------------------------------------------------------------------
* amp_op.spice  Transconductance over current of the amplifier's devices
*------------------------------------------------------------------------------

x1    VDD VSS TA TAP PB AOUT OTAS OTAA OTAD bgr_amp
Vdd   VDD   0  {vdd}
Vss   VSS   0  0

* sizes from the sizing record
.param multiplier_current_ua = 0.05
.param bias_w_um             = 2
.param bias_l_um             = 10

* Feed the bias diode a PTAT current, because the beta-multiplier's current follows the
* absolute temperature where the resistor has no temperature coefficient.
Vbias VBIAS 0  {vdd}
XPM   PB PB VBIAS VBIAS sky130_fd_pr__pfet_01v8 W={bias_w_um} L={bias_l_um} m=1
Bbias PB 0  I={multiplier_current_ua*1e-6*(temper+273.15)/300.15}

* working voltages of the taps and of the mirror gates PG, straight lines through the
* core's operating points
Btap  TAP 0  V={0.4141-0.001069*(temper-27)}
Bpg   PG  0  V={0.5001+0.001124*(temper-27)}

* The inductor closes the loop at DC and opens it for AC, and the capacitor holds TA at AC
* ground. Bshift sets AOUT at the working voltage of PG, as in the gain bench.
Lloop  AOUT LOOP  1e18
Bshift LOOP TA    V={v(pg) - v(tap)}
Cac    TA   0     1

* test currents into the diode nodes of the loads and the pull-ups
Iload   0 OTAA  0 AC 1
Ipullup 0 OTAD  0 AC 0

.control
set num_threads=1

* input device and stack currents
op
let pair_id       = @m.x1.xma.msky130_fd_pr__pfet_01v8[id]
let load_id       = @m.x1.xna_5.msky130_fd_pr__nfet_01v8[id]
let pullup_id     = @m.x1.xpd_3.msky130_fd_pr__pfet_01v8[id]
let pair_gm_per_a = abs(@m.x1.xma.msky130_fd_pr__pfet_01v8[gm] / pair_id)
let pair_ua       = abs(pair_id) * 1e6
let load_ua       = abs(load_id) * 1e6
let pullup_ua     = abs(pullup_id) * 1e6
print pair_gm_per_a pair_ua load_ua pullup_ua
set load_ua   = $&load_ua
set pullup_ua = $&pullup_ua

* A threshold shift of a stack acts through the gm of all its gates together, which is
* the inverse of the diode node's impedance at 1 mHz. The bottom device's own gm is lower,
* because it works in the triode region. The current is read at the stack's top device,
* whose name carries no index that ngspice would take for a vector index.
ac lin 1 1m 1m
let load_gm_per_a = 1e6 / abs(v(otaa)) / $load_ua
print load_gm_per_a
alter iload   acmag=0
alter ipullup acmag=1
ac lin 1 1m 1m
let pullup_gm_per_a = 1e6 / abs(v(otad)) / $pullup_ua
print pullup_gm_per_a
.endc
.end
