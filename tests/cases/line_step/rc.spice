* bgr stand-in: VREF = 0.6 V plus half the high-pass of VDD, 10 us time constant
*------------------------------------------------------------------------------
* rc.spice  Band-gap stand-in with a first-order high-pass from VDD
*------------------------------------------------------------------------------
.subckt bgr VDD VSS VREF IPTAT
* core current and IPTAT
Icore  VDD  VSS    1u
Iiptat VDD  IPTAT  0.2u
* high-pass of VDD, 10k x 1n
Chp    VDD  HP     1n
Rhp    HP   VSS    10k
Bref   VREF VSS    V = 0.6 + 0.5 * v(HP)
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
