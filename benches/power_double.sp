Thrensa column power in double mode, one sample per 2.5 us line
.include ../cells/column.spice
.param vdd=5

* supply and bias reference, both from the one rail
Vdd vdd 0 {vdd}
.param ibias=10u
Iref vdd ibias {ibias}

* video alternates 0.8 / 2.8 V from pixel to pixel, 1 kohm source
Vvideo video_source 0 PULSE(0.8 2.8 0.2u 1n 1n 2.499u 5u)
Rvideo video_source video 1k
* In double mode the strobe is one interval wide and comes one interval before the column's own.
Vclk clk_source 0 PULSE(0 {vdd} 0.2u 1n 1n 99n 2.5u)
Rclk clk_source clk 100
Rtrack track 0 100
Rdouble double vdd 100

* mid-scale trim code
Rtrim0 trim0 0 1k
Rtrim1 trim1 0 1k
Rtrim2 trim2 0 1k
Rtrim3 trim3 vdd 1k

* mid-scale offset code
Roffset0 offset0 0 1k
Roffset1 offset1 0 1k
Roffset2 offset2 0 1k
Roffset3 offset3 0 1k
Roffset4 offset4 vdd 1k

* line: 10-section RC ladder, 20 pF and 2 kohm
Rl0 line0 line1 200
Cl0 line1 0 2p
Rl1 line1 line2 200
Cl1 line2 0 2p
Rl2 line2 line3 200
Cl2 line3 0 2p
Rl3 line3 line4 200
Cl3 line4 0 2p
Rl4 line4 line5 200
Cl4 line5 0 2p
Rl5 line5 line6 200
Cl5 line6 0 2p
Rl6 line6 line7 200
Cl6 line7 0 2p
Rl7 line7 line8 200
Cl7 line8 0 2p
Rl8 line8 line9 200
Cl8 line9 0 2p
Rl9 line9 line10 200
Cl9 line10 0 2p

Xdut video clk track double trim0 trim1 trim2 trim3 offset0 offset1 offset2 offset3 offset4 ibias line0 vdd 0 column

.options method=gear
.tran 0.5n 10.2u
* four whole lines after the first strobe
.meas tran supply_current avg i(Vdd) from=0.2u to=10.2u
.meas tran power_mw param='-supply_current*vdd*1e3'
.end
