* bgr stand-in: VREF rising 50 ppm/C, IPTAT proportional to absolute temperature
*------------------------------------------------------------------------------
* bgr_rising.spice  Ideal band-gap stand-in with a rising VREF
*------------------------------------------------------------------------------
.subckt bgr VDD VSS VREF IPTAT
* core current
Icore  VDD  VSS    1u
* VREF = 0.6 (1 + 50e-6 (T - 27))
Bref   VREF VSS    V = 0.6 * (1 + 50e-6 * (temper - 27))
* IPTAT = 0.2 uA x T / 300.15 K, sourced out of the cell
Biptat VDD  IPTAT  I = 0.2u * (temper + 273.15) / 300.15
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
