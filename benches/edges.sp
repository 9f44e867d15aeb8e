Thrensa sampling edges: pulse shaper, sampling buffer and core from power-up at trim codes 8 and 7, second line measured
.param vdd=5

* SUPPLY AND BIAS, RAMPED FROM ZERO
Vdd vdd 0 pwl(0 0 200n {vdd})
Vpulse vdd vdd_pulse 0       $ pulse shaper supply, measured apart
.param ibias=10u
Ibias vdd ibias pwl(0 0 200n {ibias})

* INPUTS
Vclk clk_source 0 pulse(0 {vdd} 500n 1n 1n 99n 2.5u)
Rclk clk_source clk 100
Rtrack track 0 10k
Rdouble double 0 10k
Vvideo video_source 0 1.65
Rvideo video_source video 1k
Rtrim0 trim0 0 10k
Rtrim1 trim1 0 10k
Rtrim2 trim2 0 10k
Rtrim3 vdd trim3 10k
Roffset0 offset0 0 10k
Roffset1 offset1 0 10k
Roffset2 offset2 0 10k
Roffset3 offset3 0 10k
Roffset4 vdd offset4 10k

* SAMPLING PATH, CODE 8
Xbias ibias vbn vbp vdd 0 bias
Xpulse clk track double vbn vbp smp_pre vdd_pulse 0 pulse_shaper
Xbuffer smp_pre a b vdd 0 sampling_buffer
Xcore a b trim0 trim1 trim2 trim3 video hold vdd 0 core

* OUTPUT BUFFER AND LINE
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

* SECOND PATH AT CODE 7
* A copy with its own bias, nets and line, so that g0 to g2 switch in the same run as g3 above.
* Its shaper runs straight from vdd, so delay_power_mw stays the code 8 path's alone.
Ibias7 vdd ibias7 pwl(0 0 200n {ibias})
Rclk7 clk_source clk7 100
Rtrack7 track7 0 10k
Rdouble7 double7 0 10k
Rvideo7 video_source video7 1k
Rtrim7_0 vdd trim7_0 10k
Rtrim7_1 vdd trim7_1 10k
Rtrim7_2 vdd trim7_2 10k
Rtrim7_3 trim7_3 0 10k
Roffset7_0 offset7_0 0 10k
Roffset7_1 offset7_1 0 10k
Roffset7_2 offset7_2 0 10k
Roffset7_3 offset7_3 0 10k
Roffset7_4 vdd offset7_4 10k
Xbias7 ibias7 vbn7 vbp7 vdd 0 bias
Xpulse7 clk7 track7 double7 vbn7 vbp7 smp_pre7 vdd 0 pulse_shaper
Xbuffer7 smp_pre7 a7 b7 vdd 0 sampling_buffer
Xcore7 a7 b7 trim7_0 trim7_1 trim7_2 trim7_3 video7 hold7 vdd 0 core
Xoutput7 hold7 line7 line7 vbn7 vbp7 offset7_0 offset7_1 offset7_2 offset7_3 offset7_4 vdd 0 output_buffer
R7_1 line7 line7_1 200
C7_1 line7_1 0 2p
R7_2 line7_1 line7_2 200
C7_2 line7_2 0 2p
R7_3 line7_2 line7_3 200
C7_3 line7_3 0 2p
R7_4 line7_3 line7_4 200
C7_4 line7_4 0 2p
R7_5 line7_4 line7_5 200
C7_5 line7_5 0 2p
R7_6 line7_5 line7_6 200
C7_6 line7_6 0 2p
R7_7 line7_6 line7_7 200
C7_7 line7_7 0 2p
R7_8 line7_7 line7_8 200
C7_8 line7_8 0 2p
R7_9 line7_8 line7_9 200
C7_9 line7_9 0 2p
R7_10 line7_9 line7_10 200
C7_10 line7_10 0 2p

* A 5 ns largest step against 1 ns moved the skews by under 0.2 ps and t_w by 15 ps at tt, in a
* third of the time; the edges themselves are resolved by the error control.
.tran 10p 5.4u 0 5n

* FIRST LINE, FROM POWER-UP
.meas tran t_first_rise when v(xcore.smp)={vdd/2} rise=1 from=400n to=2.9u
.meas tran t_first_fall when v(xcore.smp)={vdd/2} fall=1 from=400n to=2.9u
.meas tran first_tw_ns param='(t_first_fall-t_first_rise)*1e9'

* SECOND LINE
.meas tran t_clk when v(clk)={vdd/2} rise=1 from=2.9u
.meas tran t_smp_rise when v(xcore.smp)={vdd/2} rise=1 from=2.9u
.meas tran t_smp_rise90 when v(xcore.smp)={0.9*vdd} rise=1 from=2.9u
.meas tran t_smp_fall90 when v(xcore.smp)={0.9*vdd} fall=1 from=2.9u
.meas tran t_smp_fall when v(xcore.smp)={vdd/2} fall=1 from=2.9u
.meas tran t_smp_fall10 when v(xcore.smp)={0.1*vdd} fall=1 from=2.9u
.meas tran t_smpb_rise when v(xcore.smpb)={vdd/2} rise=1 from=2.9u
.meas tran t_a_rise when v(a)={vdd/2} rise=1 from=2.9u
.meas tran t_b_fall when v(b)={vdd/2} fall=1 from=2.9u
.meas tran t_g3_rise when v(xcore.g3)={vdd/2} rise=1 from=2.9u
.meas tran t_smpb7_rise when v(xcore7.smpb)={vdd/2} rise=1 from=2.9u
.meas tran t_g0_rise when v(xcore7.g0)={vdd/2} rise=1 from=2.9u
.meas tran t_g1_rise when v(xcore7.g1)={vdd/2} rise=1 from=2.9u
.meas tran t_g2_rise when v(xcore7.g2)={vdd/2} rise=1 from=2.9u
.meas tran i_pulse avg i(Vpulse) from=2.9u to=5.4u
.meas tran smp_skew_ps param='(t_smp_fall-t_smpb_rise)*1e12'
.meas tran smp_fall_ns param='(t_smp_fall10-t_smp_fall90)*1e9'
.meas tran tw_ns param='(t_smp_fall-t_smp_rise)*1e9'
.meas tran tr_ns param='(t_smp_rise90-t_clk)*1e9'
.meas tran smp_fall_end_ns param='(t_smp_fall10-t_clk)*1e9'
.meas tran chain_skew_ps param='(t_a_rise-t_b_fall)*1e12'
* one finger_skew_ps per enabled finger, g3 at code 8, then g0 to g2 at code 7
.meas tran finger_skew_ps param='(t_g3_rise-t_smpb_rise)*1e12'
.meas tran finger_skew_ps param='(t_g0_rise-t_smpb7_rise)*1e12'
.meas tran finger_skew_ps param='(t_g1_rise-t_smpb7_rise)*1e12'
.meas tran finger_skew_ps param='(t_g2_rise-t_smpb7_rise)*1e12'
.meas tran delay_power_mw param='i_pulse*vdd*1e3'

.end
