output buffer loop gain in unity gain, line ladder and lumped load, offset codes 16, 0 and 31
.param vdd=5

* SUPPLY AND BIAS
VDD vdd 0 {vdd}
.param ibias=10u
IREF1 vdd ibias1 {ibias}
IREF2 vdd ibias2 {ibias}
IREF3 vdd ibias3 {ibias}
IREF4 vdd ibias4 {ibias}
Xbias1 ibias1 vbn1 vbp1 vdd 0 bias
Xbias2 ibias2 vbn2 vbp2 vdd 0 bias
Xbias3 ibias3 vbn3 vbp3 vdd 0 bias
Xbias4 ibias4 vbn4 vbp4 vdd 0 bias

* SOURCE
* The hold node sits at the trim level, behind 1 kohm and 1 pF.
VIN drive 0 1.65
RSRC1 drive inp1 1k
CHOLD1 inp1 0 1p
RSRC2 drive inp2 1k
CHOLD2 inp2 0 1p
RSRC3 drive inp3 1k
CHOLD3 inp3 0 1p
RSRC4 drive inp4 1k
CHOLD4 inp4 0 1p

* LOOP BREAK
* The inductor closes the loop at DC only, and the capacitor injects the test signal at inn.
* The capacitors are 1 mF, not 1 F, because with 1 F the Sparse solver lost the loop gain of one
* buffer above a few kHz at ff_hot and fs_hot.
* OFFSET TRIM AT MID-SCALE
Roffset0 offset0 0 10k
Roffset1 offset1 0 10k
Roffset2 offset2 0 10k
Roffset3 offset3 0 10k
Roffset4 vdd offset4 10k
Xbuffer1 inp1 inn1 line vbn1 vbp1 offset0 offset1 offset2 offset3 offset4 vdd 0 output_buffer
LBREAK1 line inn1 1g
CBREAK1 inn1 probe 1m
Xbuffer2 inp2 inn2 lumped vbn2 vbp2 offset0 offset1 offset2 offset3 offset4 vdd 0 output_buffer
LBREAK2 lumped inn2 1g
CBREAK2 inn2 probe 1m

* OFFSET TRIM AT THE END CODES, EACH INTO ITS OWN LINE
Rbottom0 bottom0 0 10k
Rbottom1 bottom1 0 10k
Rbottom2 bottom2 0 10k
Rbottom3 bottom3 0 10k
Rbottom4 bottom4 0 10k
Rtop0 vdd top0 10k
Rtop1 vdd top1 10k
Rtop2 vdd top2 10k
Rtop3 vdd top3 10k
Rtop4 vdd top4 10k
Xbuffer3 inp3 inn3 low vbn3 vbp3 bottom0 bottom1 bottom2 bottom3 bottom4 vdd 0 output_buffer
LBREAK3 low inn3 1g
CBREAK3 inn3 probe 1m
Xbuffer4 inp4 inn4 high vbn4 vbp4 top0 top1 top2 top3 top4 vdd 0 output_buffer
LBREAK4 high inn4 1g
CBREAK4 inn4 probe 1m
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

* LINES AT THE END CODES
RLOW1 low low1 200
CLOW1 low1 0 2p
RLOW2 low1 low2 200
CLOW2 low2 0 2p
RLOW3 low2 low3 200
CLOW3 low3 0 2p
RLOW4 low3 low4 200
CLOW4 low4 0 2p
RLOW5 low4 low5 200
CLOW5 low5 0 2p
RLOW6 low5 low6 200
CLOW6 low6 0 2p
RLOW7 low6 low7 200
CLOW7 low7 0 2p
RLOW8 low7 low8 200
CLOW8 low8 0 2p
RLOW9 low8 low9 200
CLOW9 low9 0 2p
RLOW10 low9 low10 200
CLOW10 low10 0 2p
RHIGH1 high high1 200
CHIGH1 high1 0 2p
RHIGH2 high1 high2 200
CHIGH2 high2 0 2p
RHIGH3 high2 high3 200
CHIGH3 high3 0 2p
RHIGH4 high3 high4 200
CHIGH4 high4 0 2p
RHIGH5 high4 high5 200
CHIGH5 high5 0 2p
RHIGH6 high5 high6 200
CHIGH6 high6 0 2p
RHIGH7 high6 high7 200
CHIGH7 high7 0 2p
RHIGH8 high7 high8 200
CHIGH8 high8 0 2p
RHIGH9 high8 high9 200
CHIGH9 high9 0 2p
RHIGH10 high9 high10 200
CHIGH10 high10 0 2p

.control
save v(line) v(inn1) v(lumped) v(inn2) v(low) v(inn3) v(high) v(inn4)
ac dec 40 0.1 1g

let gain_line = -v(line)/v(inn1)
let gain_lumped = -v(lumped)/v(inn2)
let db_line = db(gain_line)
let db_lumped = db(gain_lumped)
let phase_line = 180/pi*cph(gain_line)
let phase_lumped = 180/pi*cph(gain_lumped)
let gain_low = -v(low)/v(inn3)
let gain_high = -v(high)/v(inn4)
let db_low = db(gain_low)
let db_high = db(gain_high)
let phase_low = 180/pi*cph(gain_low)
let phase_high = 180/pi*cph(gain_high)

meas ac a0 find db_lumped at=1
meas ac ugf_line when db_line=0 fall=1
meas ac ugf_lumped when db_lumped=0 fall=1
meas ac crossing_line find phase_line when db_line=0 fall=1
meas ac crossing_lumped find phase_lumped when db_lumped=0 fall=1
meas ac ugf_low when db_low=0 fall=1
meas ac ugf_high when db_high=0 fall=1
meas ac crossing_low find phase_low when db_low=0 fall=1
meas ac crossing_high find phase_high when db_high=0 fall=1

let pm_line = 180 + crossing_line
let pm_lumped = 180 + crossing_lumped
let mhz_line = ugf_line/1e6
let mhz_lumped = ugf_lumped/1e6
echo phase_margin_deg = $&pm_line
echo phase_margin_deg = $&pm_lumped
echo ugf_mhz = $&mhz_line
echo ugf_mhz = $&mhz_lumped
echo a0_db = $&a0

* Codes 0 and 31
let pm_low = 180 + crossing_low
let pm_high = 180 + crossing_high
let mhz_low = ugf_low/1e6
let mhz_high = ugf_high/1e6
echo phase_margin_trim_deg = $&pm_low
echo phase_margin_trim_deg = $&pm_high
echo ugf_trim_mhz = $&mhz_low
echo ugf_trim_mhz = $&mhz_high
.endc

.end
