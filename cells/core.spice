.subckt core a b trim0 trim1 trim2 trim3 video hold vdd vss

* LAST STAGE
* SMPB pull-up at 2.5 times the SMP pull-down, so that the SMP fall and SMPB rise cross together
XMN1 smp a vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMP1 smp a vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1.68 l=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMN2 smpb b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMP2 smpb b vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2.1 l=1 ad=0.609 as=0.609 pd=4.78 ps=4.78

* CROSS-COUPLED KEEPERS
XMN3 smpb smp vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP3 smpb smp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN4 smp smpb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP4 smp smpb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* FINGER DRIVERS
* Each driver is sized to its finger gate plus its wire, so every enabled finger rises with SMPB.
* The wire dominates the one- and two-unit gates, so their drivers are wider than 1:2:4:8.
XMP10 g0 b vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP20 g0 trim0 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN10 g0 b n0 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN20 n0 trim0 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

XMP11 g1 b vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.6 l=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMP21 g1 trim1 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.6 l=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMN11 g1 b n1 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.6 l=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMN21 n1 trim1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.6 l=1 ad=0.174 as=0.174 pd=1.78 ps=1.78

XMP12 g2 b vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.9 l=1 ad=0.261 as=0.261 pd=2.38 ps=2.38
XMP22 g2 trim2 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.9 l=1 ad=0.261 as=0.261 pd=2.38 ps=2.38
XMN12 g2 b n2 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.9 l=1 ad=0.261 as=0.261 pd=2.38 ps=2.38
XMN22 n2 trim2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.9 l=1 ad=0.261 as=0.261 pd=2.38 ps=2.38

XMP13 g3 b vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1.68 l=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMP23 g3 trim3 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1.68 l=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMN13 g3 b n3 vss sky130_fd_pr__nfet_g5v0d10v5 w=1.68 l=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMN23 n3 trim3 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1.68 l=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* SWITCH AND HOLD CAPACITOR
Xswitch video hold smp smpb g0 g1 g2 g3 vdd vss switch
Xhold hold vss hold_cap
.ends core
