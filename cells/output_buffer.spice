.subckt output_buffer inp inn out vbn vbp offset0 offset1 offset2 offset3 offset4 vdd vss

* INPUT PAIR
* Small gate area because the inp device draws its channel charge from the isolated hold node while the
* buffer slews. vbn is not used.
XMT tail vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; two bias units, 20 uA
XMA mirror inn tail vdd sky130_fd_pr__pfet_g5v0d10v5 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMB x inp tail vdd sky130_fd_pr__pfet_g5v0d10v5 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58

* MIRROR LOAD
XMM mirror mirror vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMX x mirror vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* SECOND STAGE
XMD out x vss vss sky130_fd_pr__nfet_g5v0d10v5 w=80 l=2 ad=23.2 as=23.2 pd=160.58 ps=160.58 ; mirror density, no systematic offset
* The load is drawn at L = 4 because at L = 2 the kit's ss model gives it an impact-ionization current of
* about 15 % of its drain current at 3.7 V, which cuts the output resistance to a third and the gain by 10 dB.
XML out vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=160 l=4 ad=46.4 as=46.4 pd=320.58 ps=320.58 ; ten bias units, 100 uA

* COMPENSATION
XRZ x zero vss sky130_fd_pr__res_high_po_1p41 l=16 ; about 4 kohm, zero in the left half-plane
* Four plates of the hold capacitor's size, because the kit's DRC limits a MIM plate to 40 um.
XCC1 zero out sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 ; 4 pF in all, bottom plates on out
XCC2 zero out sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
XCC3 zero out sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
XCC4 zero out sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
.ends output_buffer
