* bgr_qarray delta-VBE bench
*------------------------------------------------------------------------------
* qarray_dvbe.spice  Delta-VBE of the bipolar array after extraction
*------------------------------------------------------------------------------

Xq e1 e8 vss bgr_qarray
Vss vss 0 0
I1 vss e1 1u
I8 vss e8 1u
* The absolute temperature as a node voltage, K.
Btk tk 0 V=temper+273.15
.control
set num_threads=1
op
let dvbe = v(e1) - v(e8)
let dvbe_mv = dvbe * 1000
let vbe1_mv = v(e1) * 1000
let dvbe_ratio = dvbe / (8.617333e-5 * v(tk) * ln(8))
print dvbe_mv vbe1_mv dvbe_ratio
.endc
.end
