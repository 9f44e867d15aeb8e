output buffer input-referred offset in unity gain, 20 pF line, input at the level parameter (1.65 V)
.param vdd=5
.param level=1.65

* SUPPLY AND BIAS, RAMPED FROM ZERO
VDD vdd 0 pwl(0 0 1u {vdd})
.param ibias=10u
IREF vdd ibias pwl(0 0 1u {ibias})
Xbias ibias vbn vbp vdd 0 bias

* BUFFER
VIN inp 0 {level}
* OFFSET TRIM AT MID-SCALE
Roffset0 offset0 0 10k
Roffset1 offset1 0 10k
Roffset2 offset2 0 10k
Roffset3 offset3 0 10k
Roffset4 vdd offset4 10k
Xbuffer inp line line vbn vbp offset0 offset1 offset2 offset3 offset4 vdd 0 output_buffer
CLINE line 0 20p

* The offset is read from a transient because a failed operating point would silently become one.
.tran 10n 10u
.meas tran line_mean avg v(line) from=8u to=10u
.meas tran input_mean avg v(inp) from=8u to=10u
.meas tran offset_mv param='(line_mean-input_mean)*1e3'
.end
