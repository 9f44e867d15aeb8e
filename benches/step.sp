output buffer step response into the column line
.param vdd=5

* SUPPLY AND BIAS
VDD vdd 0 {vdd}
.param ibias=10u
IREF vdd ibias {ibias}
Xbias ibias vbn vbp vdd 0 bias

* SOURCE
* 1 kohm and 1 pF stand in for the switch and the hold node.
VSTEP drive 0 pwl(0 0.8 1u 0.8 1.001u 2.8 6u 2.8 6.001u 0.8)
RSRC drive inp 1k
CHOLD inp 0 1p

* OFFSET TRIM AT MID-SCALE
Roffset0 offset0 0 10k
Roffset1 offset1 0 10k
Roffset2 offset2 0 10k
Roffset3 offset3 0 10k
Roffset4 vdd offset4 10k
Xbuffer inp line line vbn vbp offset0 offset1 offset2 offset3 offset4 vdd 0 output_buffer

* LINE
R1 line l1 200
C1 l1 0 2p
R2 l1 l2 200
C2 l2 0 2p
R3 l2 l3 200
C3 l3 0 2p
R4 l3 l4 200
C4 l4 0 2p
R5 l4 l5 200
C5 l5 0 2p
R6 l5 l6 200
C6 l6 0 2p
R7 l6 l7 200
C7 l7 0 2p
R8 l7 l8 200
C8 l8 0 2p
R9 l8 l9 200
C9 l9 0 2p
R10 l9 l10 200
C10 l10 0 2p

.control
save v(line) v(inp)
tran 1n 11u

* Error 2 us after each edge, against the level just before the next one
meas tran rise_2us find v(line) at=3.001u
meas tran rise_final find v(line) at=5.99u
meas tran fall_2us find v(line) at=8.001u
meas tran fall_final find v(line) at=10.99u
let rise_error = 1000*abs(rise_2us - rise_final)
let fall_error = 1000*abs(fall_2us - fall_final)
echo settle_error_mv = $&rise_error
echo settle_error_mv = $&fall_error

* Time from each edge to the last sample outside 5 mV of the level before the next edge
let rise_out = (time ge 1u) * (time lt 6u) * (abs(v(line) - rise_final) gt 5m)
let fall_out = (time ge 6u) * (time lt 11u) * (abs(v(line) - fall_final) gt 5m)
let rise_settle = 1e6 * (vecmax(rise_out * time) - 1u)
let fall_settle = 1e6 * (vecmax(fall_out * time) - 6u)
echo settle_time_us = $&rise_settle
echo settle_time_us = $&fall_settle
.endc

.end
