* deck that ngspice cannot read
*------------------------------------------------------------------------------
* syntax_error.spice  A resistor with no value
*------------------------------------------------------------------------------
Vdd VDD 0 {vdd}
R1  VDD
.control
set num_threads=1
op
let current_a = i(vdd)
print current_a
.endc
.end
