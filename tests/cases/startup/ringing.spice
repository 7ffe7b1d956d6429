* bgr stand-in: VREF = 0.6 V through a series RLC, switched on as VDD stops rising
*------------------------------------------------------------------------------
* ringing.spice  Band-gap stand-in that rings through the 1% band
*------------------------------------------------------------------------------
.subckt bgr VDD VSS VREF IPTAT
* ramp sense: 1 pF from VDD draws 1.8 nA or more while VDD rises
Csense VDD   SENSE  1p
Vsense SENSE VSS    0
Bdrive DRIVE VSS    V = 0.6 * (v(VDD, VSS) > 1 && i(Vsense) < 1e-12 ? 1 : 0)
* Series RLC: 6.4k, 160 mH and 1 nF ring at 82 us and decay at 20000 /s. The peaks
* of 1.64% and 0.72% from 0.6 V straddle the band, so that the last exit is a clean
* crossing, and the ring is slow against the benches' 2 us longest step.
Rring  DRIVE RL     6.4k
Lring  RL    VREF   160m
Cring  VREF  VSS    1n
.ends
