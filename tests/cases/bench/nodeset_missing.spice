* deck whose nodeset names a node that is not there
*------------------------------------------------------------------------------
* nodeset_missing.spice  Divider with a nodeset on a missing node
*------------------------------------------------------------------------------
Vdd VDD 0 {vdd}
R1  VDD MID 1k
R2  MID 0   1k
.nodeset v(x1.mid)=0.9
.control
set num_threads=1
op
let mid_v = v(mid)
print mid_v
.endc
.end
