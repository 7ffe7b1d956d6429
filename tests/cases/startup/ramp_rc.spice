* bgr stand-in: VREF = 0.6 V through a 20 ns lag once VDD passes 0.9 V
*------------------------------------------------------------------------------
* ramp_rc.spice  Band-gap stand-in that settles during the supply ramp
*------------------------------------------------------------------------------
.subckt bgr VDD VSS VREF IPTAT
* drive rises with VDD to 0.6 V at 0.9 V
Bdrive DRIVE VSS    V = 0.6 * min(v(VDD, VSS) / 0.9, 1)
* first-order lag, 20k x 1p
Rlag   DRIVE VREF   20k
Clag   VREF  VSS    1p
.ends
