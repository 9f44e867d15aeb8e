.subckt sampling_buffer smp_pre a b vdd vss

* CHAIN A, THREE INVERSIONS
* Taper of about 1.6 against the SMP stage, so that three stages take as long as the two of
* chain b with its heavier load.
XMNA1 a1 smp_pre vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPA1 a1 smp_pre vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNA2 a2 a1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.6 l=0.5 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMPA2 a2 a1 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1.2 l=0.5 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMNA3 a a2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPA3 a a2 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* CHAIN B, TWO INVERSIONS
* Taper of about 3.2 into the SMPB stage and the four finger drivers.
XMNB1 b1 smp_pre vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.6 l=0.5 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMPB1 b1 smp_pre vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1.4 l=0.5 ad=0.406 as=0.406 pd=3.38 ps=3.38
XMNB2 b b1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2.1 l=0.5 ad=0.609 as=0.609 pd=4.78 ps=4.78
XMPB2 b b1 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4.4 l=0.5 ad=1.276 as=1.276 pd=9.38 ps=9.38
.ends sampling_buffer
