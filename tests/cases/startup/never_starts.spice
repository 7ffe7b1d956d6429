* bgr stand-in: VREF stays at 5 mV at the full supply
*------------------------------------------------------------------------------
* never_starts.spice  Band-gap stand-in whose reference never starts
*------------------------------------------------------------------------------
.subckt bgr VDD VSS VREF IPTAT
Bref   VREF VSS    V = 0.005 * v(VDD, VSS) / 1.8
.ends
