output buffer loop gain in unity gain, line ladder and lumped load
.param vdd=5

* SUPPLY AND BIAS
VDD vdd 0 {vdd}
IREF1 vdd ibias1 10u
IREF2 vdd ibias2 10u
Xbias1 ibias1 vbn1 vbp1 vdd 0 bias
Xbias2 ibias2 vbn2 vbp2 vdd 0 bias

* SOURCE
* The hold node sits at the trim level, behind 1 kohm and 1 pF.
VIN drive 0 1.65
RSRC1 drive inp1 1k
CHOLD1 inp1 0 1p
RSRC2 drive inp2 1k
CHOLD2 inp2 0 1p

* LOOP BREAK
* The inductor closes the loop at DC only, and the capacitor injects the test signal at inn.
* OFFSET TRIM AT MID-SCALE
Roffset0 offset0 0 10k
Roffset1 offset1 0 10k
Roffset2 offset2 0 10k
Roffset3 offset3 0 10k
Roffset4 vdd offset4 10k
Xbuffer1 inp1 inn1 line vbn1 vbp1 offset0 offset1 offset2 offset3 offset4 vdd 0 output_buffer
LBREAK1 line inn1 1g
CBREAK1 inn1 probe 1
Xbuffer2 inp2 inn2 lumped vbn2 vbp2 offset0 offset1 offset2 offset3 offset4 vdd 0 output_buffer
LBREAK2 lumped inn2 1g
CBREAK2 inn2 probe 1
VPROBE probe 0 dc 0 ac 1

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

CLUMPED lumped 0 20p

.control
save v(line) v(inn1) v(lumped) v(inn2)
ac dec 40 0.1 1g

let gain_line = -v(line)/v(inn1)
let gain_lumped = -v(lumped)/v(inn2)
let db_line = db(gain_line)
let db_lumped = db(gain_lumped)
let phase_line = 180/pi*cph(gain_line)
let phase_lumped = 180/pi*cph(gain_lumped)

meas ac a0 find db_lumped at=1
meas ac ugf_line when db_line=0 fall=1
meas ac ugf_lumped when db_lumped=0 fall=1
meas ac crossing_line find phase_line when db_line=0 fall=1
meas ac crossing_lumped find phase_lumped when db_lumped=0 fall=1

let pm_line = 180 + crossing_line
let pm_lumped = 180 + crossing_lumped
let mhz_line = ugf_line/1e6
let mhz_lumped = ugf_lumped/1e6
echo phase_margin_deg = $&pm_line
echo phase_margin_deg = $&pm_lumped
echo ugf_mhz = $&mhz_line
echo ugf_mhz = $&mhz_lumped
echo a0_db = $&a0
.endc

.end
