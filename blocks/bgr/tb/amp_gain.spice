* bgr_amp gain and swing bench
*------------------------------------------------------------------------------
* amp_gain.spice  Open-loop gain and output swing of the band-gap amplifier
*------------------------------------------------------------------------------

x1    VDD VSS TA TB PB AOUT OTAS OTAA OTAD bgr_amp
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

* TB at the taps' voltage plus half of VD, with the AC drive of the gain run
Vd     VD   0     0
Btb    TBD  0     V={v(tap) + v(vd) / 2}
Vin    TB   TBD   0 AC 1

*--- Gain loop ----------------------------------------------------------------

* The inductor closes the loop at DC and opens it for AC, and the capacitor holds TA at AC
* ground. At 1 mHz the inductor is 6e15 ohm, far above the output's own resistance of some
* 1e10 ohm. Bshift sets AOUT at the working voltage of PG rather than at the taps' voltage.
Lloop  AOUT LOOP  1e18
Bshift LOOP SHIFT V={v(pg) - v(tap)}
Rloop  SHIFT TA   1m
Cac    TA   0     1

*--- Open loop ----------------------------------------------------------------

* For the sweep, Rloop opens the loop and Rdrive holds TA at the taps' voltage minus half
* of VD. One amplifier serves both runs, because with a second, closed-loop copy in the
* deck every point of the sweep needs gmin stepping.
Btd    TAD  0     V={v(tap) - v(vd) / 2}
Rdrive TAD  TA    1e15

.control
set num_threads=1

* gain at 1 mHz, and its change one decade up
ac dec 10 1m 10m
let gain_db     = db(v(aout))
let dc_gain_db  = gain_db[0]
let flatness_db = gain_db[0] - gain_db[10]
print dc_gain_db flatness_db

* open loop
alter rloop  = 1e15
alter rdrive = 1m

* Find the input that puts AOUT at mid-supply, then sweep 0.6 mV either side of it in 1 uV
* steps. The open-loop gain is near 80 dB, so the whole swing lies within some 0.2 mV of input.
dc vd -20m 20m 100u
let middle = v(vdd)[0] / 2
meas dc mid_input_v when v(aout)=$&middle cross=1
let vd_low  = mid_input_v - 0.6m
let vd_high = mid_input_v + 0.6m
dc vd $&vd_low $&vd_high 1u

* The output's limits are where the incremental gain falls to half of its peak. A sweep
* that starts or ends above half of the peak has no such crossing, and the measure fails.
let slope        = deriv(v(aout))
let peak_gain    = maximum(slope)
let half_gain    = peak_gain / 2
let peak_gain_db = db(peak_gain)
meas dc aout_low_v  find v(aout) when slope=half_gain rise=1
meas dc aout_high_v find v(aout) when slope=half_gain fall=last
let aout_headroom_v = v(vdd)[0] - aout_high_v
print peak_gain_db aout_low_v aout_high_v aout_headroom_v
.endc
.end
