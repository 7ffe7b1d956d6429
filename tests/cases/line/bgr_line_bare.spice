* bgr stand-in: VREF rising 2 mV/V, without the inner nets
*------------------------------------------------------------------------------
* bgr_line_bare.spice  Band-gap stand-in that lacks the nodeset nets
*------------------------------------------------------------------------------
.subckt bgr VDD VSS VREF IPTAT
* core current
Icore  VDD  VSS    1u
* VREF = 0.6 + 2e-3 (VDD - 1.8)
Bref   VREF VSS    V = 0.6 + 2e-3 * (v(VDD, VSS) - 1.8)
.ends
