* deck printing a figure that is no number
*------------------------------------------------------------------------------
* inf_figure.spice  Prints log(0) as a figure
*------------------------------------------------------------------------------
Vdd VDD 0 {vdd}
R1  VDD 0 1k
.control
set num_threads=1
op
let level_db = ln(0)
print level_db
.endc
.end
