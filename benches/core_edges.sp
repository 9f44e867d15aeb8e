Thrensa core edges: the drawn core alone, driven at a and b by the sampling buffer
.param vdd=5
.include $ROOT/cells/sampling_buffer.spice

* SUPPLY
Vdd vdd 0 {vdd}

* STROBE
* The sampling buffer's input stands in for the pulse shaper's output: a 100 ns pulse with 1 ns
* edges through 2 kohm, about the shaper's last stage.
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

.tran 10p 160n

.meas tran t_smp_fall90 when v(xcore.smp)={0.9*vdd} fall=1 from=60n
.meas tran t_smp_fall10 when v(xcore.smp)={0.1*vdd} fall=1 from=60n
.meas tran t_smp_fall when v(xcore.smp)={vdd/2} fall=1 from=60n
.meas tran t_smpb_rise when v(xcore.smpb)={vdd/2} rise=1 from=60n
.meas tran smp_fall_ns param='(t_smp_fall10-t_smp_fall90)*1e9'
.meas tran smp_skew_ps param='(t_smp_fall-t_smpb_rise)*1e12'

.end
