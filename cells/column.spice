.subckt column video clk track double trim0 trim1 trim2 trim3 offset0 offset1 offset2 offset3 offset4 ibias line vdd vss

Xbias ibias vbn vbp vdd vss bias
Xpulse clk track double vbn vbp smp_pre vdd vss pulse_shaper
Xbuffer smp_pre a b vdd vss sampling_buffer
Xcore a b trim0 trim1 trim2 trim3 video hold vdd vss core
Xout hold line line vbn vbp offset0 offset1 offset2 offset3 offset4 vdd vss output_buffer

* estimate: 150 um of metal from the buffer to the line pin at 0.2 fF/um
Cline_wire line vss 30f
* estimate: 20 um of met2 from the core's hold port to the buffer's inp at 0.2 fF/um, which is in
* neither layout, with vss lines on both sides
Chold_wire hold vss 4f
.ends column
