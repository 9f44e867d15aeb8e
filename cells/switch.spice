.subckt switch video hold smp smpb g0 g1 g2 g3 vdd vss

* sizes from the bracketing search of 2026-12-24 (runs/search.csv)
* NMOS: narrowest width that keeps the base PMOS drawable, plus the width tolerance
XMN video smp hold vss sky130_fd_pr__nfet_g5v0d10v5 w=1.58 l=0.5 ad=0.458 as=0.458 pd=3.74 ps=3.74
* base PMOS: W_p = 2.759*W_n - 0.417 um at code 8 (3.94 um) less the eight units on g3
XMP video smpb hold vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.58 l=0.5 ad=0.168 as=0.168 pd=1.74 ps=1.74

* trim fingers, minimum-width unit repeated 1, 2, 4 and 8 times
* 0.57 to 0.94 mV a unit at 1.65 V over the corners (runs/codes.csv, extracted core)
XU0 video g0 hold vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XU1 video g1 hold vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XU2 video g1 hold vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XU3 video g2 hold vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XU4 video g2 hold vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XU5 video g2 hold vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XU6 video g2 hold vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XU7 video g3 hold vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XU8 video g3 hold vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XU9 video g3 hold vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XU10 video g3 hold vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XU11 video g3 hold vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XU12 video g3 hold vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XU13 video g3 hold vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XU14 video g3 hold vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42

* dummy units at the row ends, off, so the end units see the same neighbours as the rest
XD0 video vdd video vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XD1 video vdd video vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends switch
