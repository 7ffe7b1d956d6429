* bgr_amp offset bench
*------------------------------------------------------------------------------
* amp_offset.spice  Input offset of the band-gap amplifier as a follower
*------------------------------------------------------------------------------

* follower: AOUT drives the inverting input TA, and TB sits at the taps' voltage
x1    VDD VSS AOUT TAP PB AOUT OTAS OTAA OTAD bgr_amp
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

* taps' working voltage, a straight line through the core's operating points
Btap  TAP 0  V={0.4141-0.001069*(temper-27)}

.control
set num_threads=1
op
* offset at the input, and the amplifier's own supply current
let offset_mv  = (v(aout) - v(tap)) * 1000
let idd_ua     = -i(vdd) * 1e6
let tail_vsd_v = v(vdd) - v(otas)
let otaa_v     = v(otaa)
let otad_v     = v(otad)
print offset_mv idd_ua tail_vsd_v otaa_v otad_v
.endc
.end
