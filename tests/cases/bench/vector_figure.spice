* deck printing a whole sweep where a figure should be
*------------------------------------------------------------------------------
* vector_figure.spice  Prints a vector, which is no 'name = value' line
*------------------------------------------------------------------------------
Vdd VDD 0 {vdd}
R1  VDD 0 1k tc1=1e-3
.dc temp -40 125 5
.control
set num_threads=1
run
let current_a = i(vdd)
print current_a
.endc
.end
