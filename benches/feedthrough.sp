Thrensa video feedthrough: the video bus steps by 2 V with the switch open, and the held level moves
.param vdd=5

* SUPPLY AND BIAS
Vdd vdd 0 {vdd}
.param ibias=10u
Ibias vdd ibias {ibias}

* INPUTS
* One strobe at 0.2 us holds 0.8 V, and the bus then steps to 2.8 V and back once the line has
* settled, 1 ns edges through the 1 kohm source.
Vclk clk_source 0 pulse(0 {vdd} 0.2u 1n 1n 99n 10u)
Rclk clk_source clk 100
Rtrack track 0 10k
Rdouble double 0 10k
Vvideo video_source 0 pwl(0 0.8 3u 0.8 3.001u 2.8 4u 2.8 4.001u 0.8)
Rvideo video_source video 1k

* TRIM AT MID-SCALE
Rtrim0 trim0 0 10k
Rtrim1 trim1 0 10k
Rtrim2 trim2 0 10k
Rtrim3 vdd trim3 10k
Roffset0 offset0 0 10k
Roffset1 offset1 0 10k
Roffset2 offset2 0 10k
Roffset3 offset3 0 10k
Roffset4 vdd offset4 10k

* SAMPLING PATH, CORE AND OUTPUT BUFFER
Xbias ibias vbn vbp vdd 0 bias
Xpulse clk track double vbn vbp smp_pre vdd 0 pulse_shaper
Xbuffer smp_pre a b vdd 0 sampling_buffer
Xcore a b trim0 trim1 trim2 trim3 video hold vdd 0 core
Xoutput hold line line vbn vbp offset0 offset1 offset2 offset3 offset4 vdd 0 output_buffer

* CHARGE PROBE
* 2 fC into the hold node at 4.5 us gives its total capacitance, from which the coupling is taken.
Iprobe 0 hold pwl(0 0 4.5u 0 4.501u 2u 4.502u 0)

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
set num_threads=1
save v(hold) v(video)
tran 1n 4.6u

* Each level is read 5 ns before its edge and 5 ns after, and the droop over those 11 ns, taken from
* the 100 ns ahead of the edge, is subtracted.
meas tran hold_rise_early find v(hold) at=2.895u
meas tran hold_rise_before find v(hold) at=2.995u
meas tran hold_rise_after find v(hold) at=3.006u
meas tran hold_fall_early find v(hold) at=3.895u
meas tran hold_fall_before find v(hold) at=3.995u
meas tran hold_fall_after find v(hold) at=4.006u
meas tran hold_probe_early find v(hold) at=4.395u
meas tran hold_probe_before find v(hold) at=4.495u
meas tran hold_probe_after find v(hold) at=4.506u
meas tran video_rise_before find v(video) at=2.995u
meas tran video_rise_after find v(video) at=3.006u
meas tran video_fall_before find v(video) at=3.995u
meas tran video_fall_after find v(video) at=4.006u

let rise = hold_rise_after - hold_rise_before - 0.11 * (hold_rise_before - hold_rise_early)
let fall = hold_fall_after - hold_fall_before - 0.11 * (hold_fall_before - hold_fall_early)
let probe = hold_probe_after - hold_probe_before - 0.11 * (hold_probe_before - hold_probe_early)
let rise_mv = 1e3 * rise
let fall_mv = 1e3 * fall
echo feedthrough_mv = $&rise_mv
echo feedthrough_mv = $&fall_mv

let hold_pf = 2e-3 / probe
let rise_ff = 1e3 * hold_pf * rise / (video_rise_after - video_rise_before)
let fall_ff = 1e3 * hold_pf * fall / (video_fall_after - video_fall_before)
echo hold_pf = $&hold_pf
echo feedthrough_ff = $&rise_ff
echo feedthrough_ff = $&fall_ff
.endc

.end
