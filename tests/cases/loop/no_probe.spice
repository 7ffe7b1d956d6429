* two-pole loop closed without the Tian probe
*------------------------------------------------------------------------------
* no_probe.spice  Loop with no probe sources to alter
*------------------------------------------------------------------------------
* gate load
RL     pg    0    1Meg

* poles at 10 Hz and 20 kHz
Ebuf1  in1   0    pg   0    1
R1     in1   lag1 1k
C1     lag1  0    1.591549e-05
Ebuf2  in2   0    lag1 0    1
R2     in2   lag2 1k
C2     lag2  0    7.957747e-09

* inverting driver straight into the gates
Eamp   drive 0    0    lag2 1000
Ro     drive pg   100k
* guess temperature, which the bench's control block sets
.param nodeset_temp=27
.end
