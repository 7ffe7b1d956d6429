* bgr stand-in: VREF with its maximum and minimum inside the sweep
*------------------------------------------------------------------------------
* bgr_wavy.spice  Ideal band-gap stand-in with a curved VREF
*------------------------------------------------------------------------------
* The sine has a period of 100 C from -40 C, so VREF peaks at -15 and 85 C and dips at
* 35 C, all on the 5 C grid of the sweep, while both ends lie between the two.
.subckt bgr VDD VSS VREF IPTAT
* core current
Icore  VDD  VSS    1u
* VREF = 0.6 (1 + 0.002 sin(2 pi (T + 40) / 100))
Bref   VREF VSS    V = 0.6 * (1 + 0.002 * sin(2 * pi * (temper + 40) / 100))
* IPTAT = 0.1 uA + 0.1 uA x T / 300.15 K, sourced out of the cell
Biptat VDD  IPTAT  I = 0.1u + 0.1u * (temper + 273.15) / 300.15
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
