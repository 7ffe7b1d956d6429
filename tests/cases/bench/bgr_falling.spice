* bgr stand-in: VREF falling 80 ppm/C, IPTAT rising 3e-3/C from 0.25 uA at 27 C
*------------------------------------------------------------------------------
* bgr_falling.spice  Ideal band-gap stand-in with a falling VREF
*------------------------------------------------------------------------------
.subckt bgr VDD VSS VREF IPTAT
* core current
Icore  VDD  VSS    0.8u
* VREF = 0.6 (1 - 80e-6 (T - 27))
Bref   VREF VSS    V = 0.6 * (1 - 80e-6 * (temper - 27))
* IPTAT = 0.25 uA (1 + 3e-3 (T - 27)), sourced out of the cell
Biptat VDD  IPTAT  I = 0.25u * (1 + 3e-3 * (temper - 27))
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
