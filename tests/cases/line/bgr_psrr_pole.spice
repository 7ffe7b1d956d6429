* bgr stand-in: VREF follows the supply 2 mV/V through a 1 kHz pole
*------------------------------------------------------------------------------
* bgr_psrr_pole.spice  Band-gap stand-in with a one-pole supply path
*------------------------------------------------------------------------------
.subckt bgr VDD VSS VREF IPTAT
* core current
Icore  VDD  VSS    1u
* supply copy through a pole at 1 / (2 pi 1Meg 159.155p) = 1 kHz
Ecopy  COPY VSS    VDD  VSS  1
Rpole  COPY SLOW   1Meg
Cpole  SLOW VSS    159.155p
* VREF = 0.6 + 2e-3 (VSLOW - 1.8)
Bref   VREF VSS    V = 0.6 + 2e-3 * (v(SLOW, VSS) - 1.8)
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
