* two-pole loop with a loop gain of 0.99 at DC
*------------------------------------------------------------------------------
* no_crossing.spice  Loop gain just under unity everywhere
*------------------------------------------------------------------------------
* probe
Vprobe pg    aout 0 AC 0
Iprobe 0     aout 0 AC 0

* gate load
RL     pg    0    1Meg

* poles at 10 Hz and 20 kHz
Ebuf1  in1   0    pg   0    1
R1     in1   lag1 1k
C1     lag1  0    1.591549e-05
Ebuf2  in2   0    lag1 0    1
R2     in2   lag2 1k
C2     lag2  0    7.957747e-09

* Driver gain 1.089 gives a loop gain of 0.99, because the gate load
* takes RL/(RL+Ro) of the driver's voltage.
Eamp   drive 0    0    lag2 1.089
Ro     drive aout 100k
* guess temperature, which the bench's control block sets
.param nodeset_temp=27
.end
