Thrensa core edges: the drawn core alone, driven at a and b by the sampling buffer, hold node loaded by the output buffer
.param vdd=5
.include $ROOT/cells/sampling_buffer.spice
.include $ROOT/cells/bias.spice
.include $ROOT/cells/output_buffer.spice

* SUPPLY AND BIAS
Vdd vdd 0 {vdd}
.param ibias=10u
Ibias vdd ibias {ibias}
Xbias ibias vbn vbp vdd 0 bias

* STROBE
* The sampling buffer's input stands in for the pulse shaper's output: a pulse from 20 ns with 1 ns
* edges and an 80 ns flat top, through 2 kohm, about the shaper's last stage.
Vpre pre_source 0 pulse(0 {vdd} 20n 1n 1n 80n 200n)
Rpre pre_source smp_pre 2k

* VIDEO AND TRIM AT MID-SCALE
Vvideo video_source 0 1.65
Rvideo video_source video 1k
Rtrim0 trim0 0 10k
Rtrim1 trim1 0 10k
Rtrim2 trim2 0 10k
Rtrim3 vdd trim3 10k

Xbuffer smp_pre a b vdd 0 sampling_buffer
Xcore a b trim0 trim1 trim2 trim3 video hold vdd 0 core

* OUTPUT BUFFER AT MID-SCALE OFFSET, AND LINE
Roffset0 offset0 0 10k
Roffset1 offset1 0 10k
Roffset2 offset2 0 10k
Roffset3 offset3 0 10k
Roffset4 vdd offset4 10k
Xoutput hold line line vbn vbp offset0 offset1 offset2 offset3 offset4 vdd 0 output_buffer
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

* The hold node floats in the operating point, where leakage leaves it near 4.2 V. It starts at
* the video level instead, so that the output buffer is settled when SMP falls.
.ic v(hold)=1.65
.tran 10p 160n

.meas tran t_smp_fall90 when v(xcore.smp)={0.9*vdd} fall=1 from=60n
.meas tran t_smp_fall10 when v(xcore.smp)={0.1*vdd} fall=1 from=60n
.meas tran t_smp_fall when v(xcore.smp)={vdd/2} fall=1 from=60n
.meas tran t_smpb_rise when v(xcore.smpb)={vdd/2} rise=1 from=60n
.meas tran smp_fall_ns param='(t_smp_fall10-t_smp_fall90)*1e9'
.meas tran smp_skew_ps param='(t_smp_fall-t_smpb_rise)*1e12'

.end
