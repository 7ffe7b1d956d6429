* bgr stand-in: VREF = 0.6 V plus a 20 mV bump while VDD crosses 1.89 V or 1.71 V
*------------------------------------------------------------------------------
* ramp_bump.spice  Band-gap stand-in that leaves the band only during a ramp
*------------------------------------------------------------------------------
.subckt bgr VDD VSS VREF IPTAT
* core current and IPTAT
Icore  VDD  VSS    1u
Iiptat VDD  IPTAT  0.2u
* VREF lies outside the 6 mV band while VDD is within 52 mV of either centre, which a
* 0.18 V ramp of 1 us passes from about 0.2 us to 0.8 us after its start.
Bref   VREF VSS    V = 0.6 + 0.02 * (exp(-pwr(abs(v(VDD, VSS) - 1.89) / 0.05, 4)) + exp(-pwr(abs(v(VDD, VSS) - 1.71) / 0.05, 4)))
* inner nets that the benches' nodesets name
Rpg    PG   VSS    1Meg
x1     VSS  bgr_inner
.ends

.subckt bgr_inner VSS
Rva    VA   VSS    1Meg
Rvb    VB   VSS    1Meg
Rta    TA   VSS    1Meg
Rtb    TB   VSS    1Meg
Rpb    PB   VSS    1Meg
Rve2   VE2  VSS    1Meg
Rmg    MG   VSS    1Meg
Rotas  OTAS VSS    1Meg
Rotaa  OTAA VSS    1Meg
Rotad  OTAD VSS    1Meg
Rsuz   SUZ  VSS    1Meg
Rsuw   SUW  VSS    1Meg
.ends
