* two-pole loop of about 30 degrees plus a resonant bump in phase
*------------------------------------------------------------------------------
* first_crossing_worse.spice  Two unity crossings, the first with less margin
*------------------------------------------------------------------------------
* probe
Vprobe pg    aout 0 AC 0
Iprobe 0     aout 0 AC 0

* gate load
RL     pg    0    1Meg

* poles at 100 Hz and 30 kHz
Ebuf1  in1   0    pg   0    1
R1     in1   lag1 1k
C1     lag1  0    1.591549e-06
Ebuf2  in2   0    lag1 0    1
R2     in2   lag2 1k
C2     lag2  0    5.305165e-09

* band-pass at 1 MHz, Q 3
Ebuf3  in3   0    pg   0    1
Lb     in3   mid  4.774648e-04
Cb     mid   bp   5.305165e-11
Rb     bp    0    1k

* inverting summing driver
Eamp   drive sum  0    lag2 1000
Ebump  sum   0    0    bp   3.3
Ro     drive aout 100k
* guess temperature, which the bench's control block sets
.param nodeset_temp=27
.end
