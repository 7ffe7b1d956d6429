* bgr stand-in: VREF = 0.6 V through a 20 us lag, switched on as VDD stops rising
*------------------------------------------------------------------------------
* late_rc.spice  Band-gap stand-in that starts after the supply ramp
*------------------------------------------------------------------------------
.subckt bgr VDD VSS VREF IPTAT
* ramp sense: 1 pF from VDD draws 1.8 nA or more while VDD rises
Csense VDD   SENSE  1p
Vsense SENSE VSS    0
Bdrive DRIVE VSS    V = 0.6 * (v(VDD, VSS) > 1 && i(Vsense) < 1e-12 ? 1 : 0)
* first-order lag, 20k x 1n
Rlag   DRIVE VREF   20k
Clag   VREF  VSS    1n
.ends
