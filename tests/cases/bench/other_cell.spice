* netlist that holds another cell, not bgr
*------------------------------------------------------------------------------
* other_cell.spice  A divider named other_cell
*------------------------------------------------------------------------------
.subckt other_cell VDD VSS OUT
R1 VDD OUT 100k
R2 OUT VSS 100k
.ends
