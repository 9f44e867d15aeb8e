.subckt pulse_shaper clk track double vbn vbp smp_pre vdd vss

* CLOCK INPUT
XMN1 clkb clk vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP1 clkb clk vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN2 clkd clkb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP2 clkd clkb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* STARVED DELAY
* The source is L = 4 to keep its output resistance high, so the 10 uA ramp hardly moves with vdd.
XMS1 source_p vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMW1 ramp run source_p vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMW2 ramp run source_n vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMS2 source_n vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XC1 ramp vss sky130_fd_pr__cap_mim_m3_1 w=17.5 l=17.5

* DOUBLE SAMPLING
* In double mode the ramp runs from the strobe's fall instead of its rise, so the pulse ends one
* delay after the strobe and only the delay's own spread lies past the column's interval. A
* doubled delay would double that spread with the bias current and the corner.
XMN10 single double vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP10 single double vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* ramp gate, clkb in single mode and clkd in double mode
XMN11 run single clkb vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP11 run double clkb vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMN12 run double clkd vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP12 run single clkd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* Ramp reset while the strobe is high in double mode. The ramp sits near vdd after its last trip,
* and the starved sink would take about 250 ns to clear it, longer than the strobe, so the reset
* is unstarved and takes the ramp below the trip in 8 ns at tt. The switched device is small and
* on the vss side, because its channel charge at turn-off lands on the ramp and delays the trip.
XMR1 ramp double reset vss sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMR2 reset clkd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* TRIP DETECTOR
* An NMOS against a 10 uA load trips near 1.1 V whatever the supply, where an inverter would trip
* at half of vdd. The MIM value and this trip voltage then set t_w (0.62 pF for 72 ns).
XMD1 sense ramp vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XML1 sense vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMN3 expired sense vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP3 expired sense vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMN4 armed expired vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP4 armed expired vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* ONE-SHOT GATE
* pulseb is the inverted majority of clkd, armed and double: clkd AND armed in single mode, clkd OR
* armed in double mode. The reset raises armed early in the strobe, so the pulse runs on from the
* strobe into the ramp with no gap.
XMN5 pulseb clkd nand1 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMN6 nand1 armed vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMN13 pulseb double either vss sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMN14 either clkd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMN15 either armed vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* The pulse ends through two series PMOS in either mode, so each is drawn at twice the width.
XMP5 pulseb clkd both vdd sky130_fd_pr__pfet_g5v0d10v5 w=1.68 l=0.5 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMP6 both armed vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1.68 l=0.5 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMP13 pulseb double neither vdd sky130_fd_pr__pfet_g5v0d10v5 w=1.68 l=0.5 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMP14 neither clkd vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1.68 l=0.5 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMP15 neither armed vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1.68 l=0.5 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* TRACK OVERRIDE
XMN7 trackb track vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP7 trackb track vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMN8 smp_pre pulseb nand2 vss sky130_fd_pr__nfet_g5v0d10v5 w=1.2 l=0.5 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMN9 nand2 trackb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1.2 l=0.5 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMP8 smp_pre pulseb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1.2 l=0.5 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMP9 smp_pre trackb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1.2 l=0.5 ad=0.348 as=0.348 pd=2.98 ps=2.98
.ends pulse_shaper
