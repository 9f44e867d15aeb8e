.subckt output_buffer inp inn out vbn vbp offset0 offset1 offset2 offset3 offset4 vdd vss

* INPUT PAIR
* Small gate area because the inp device draws its channel charge from the isolated hold node while the
* buffer slews.
XMT tail vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; two bias units, 20 uA
XMA mirror inn tail vdd sky130_fd_pr__pfet_g5v0d10v5 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMB x inp tail vdd sky130_fd_pr__pfet_g5v0d10v5 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58

* MIRROR LOAD
* Narrower than XMD's density alone gives, because at code 16 the balance sinks take 16 units (about
* 1.9 uA) from XMM, and x must then sit at the mirror's level.
XMM mirror mirror vss vss sky130_fd_pr__nfet_g5v0d10v5 w=6.6 l=2 ad=1.914 as=1.914 pd=13.78 ps=13.78
XMX x mirror vss vss sky130_fd_pr__nfet_g5v0d10v5 w=6.6 l=2 ad=1.914 as=1.914 pd=13.78 ps=13.78

* OFFSET TRIM
* Current DAC into the first stage. Bit k switches 2^k unit sinks onto x and 16 balance units sink from
* the mirror node, so code c leaves c - 16 units of imbalance and a higher code raises the line.
* A fixed unit current keeps the steps equal. A mirror-ratio trim was tried first, and its step fell
* from 2.5 to 1.9 mV across the codes because the switched units also scale the ratio's denominator.
* NMOS sinks, because PMOS sources into x sit at about 4.5 V, where the kit's PMOS drain current rises
* steeply, and cost 6 dB of first-stage gain at ff_hot.
* Units 0.42/17.5 um for about 115 nA (2.4 mV at tt), near the models' 20 um length limit. Each
* switch sits at its unit's drain and drops under 1 mV. Typed out by cells/output_buffer_trim.py.
* OFFSET TRIM UNITS
XTU0_00 up0_00 vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=17.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSU0_00 x offset0 up0_00 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTU1_00 up1_00 vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=17.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSU1_00 x offset1 up1_00 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTU1_01 up1_01 vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=17.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSU1_01 x offset1 up1_01 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTU2_00 up2_00 vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=17.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSU2_00 x offset2 up2_00 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTU2_01 up2_01 vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=17.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSU2_01 x offset2 up2_01 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTU2_02 up2_02 vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=17.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSU2_02 x offset2 up2_02 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTU2_03 up2_03 vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=17.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSU2_03 x offset2 up2_03 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTU3_00 up3_00 vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=17.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSU3_00 x offset3 up3_00 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTU3_01 up3_01 vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=17.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSU3_01 x offset3 up3_01 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTU3_02 up3_02 vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=17.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSU3_02 x offset3 up3_02 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTU3_03 up3_03 vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=17.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSU3_03 x offset3 up3_03 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTU3_04 up3_04 vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=17.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSU3_04 x offset3 up3_04 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTU3_05 up3_05 vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=17.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSU3_05 x offset3 up3_05 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTU3_06 up3_06 vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=17.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSU3_06 x offset3 up3_06 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTU3_07 up3_07 vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=17.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSU3_07 x offset3 up3_07 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTU4_00 up4_00 vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=17.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSU4_00 x offset4 up4_00 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTU4_01 up4_01 vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=17.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSU4_01 x offset4 up4_01 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTU4_02 up4_02 vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=17.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSU4_02 x offset4 up4_02 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTU4_03 up4_03 vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=17.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSU4_03 x offset4 up4_03 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTU4_04 up4_04 vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=17.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSU4_04 x offset4 up4_04 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTU4_05 up4_05 vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=17.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSU4_05 x offset4 up4_05 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTU4_06 up4_06 vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=17.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSU4_06 x offset4 up4_06 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTU4_07 up4_07 vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=17.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSU4_07 x offset4 up4_07 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTU4_08 up4_08 vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=17.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSU4_08 x offset4 up4_08 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTU4_09 up4_09 vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=17.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSU4_09 x offset4 up4_09 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTU4_10 up4_10 vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=17.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSU4_10 x offset4 up4_10 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTU4_11 up4_11 vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=17.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSU4_11 x offset4 up4_11 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTU4_12 up4_12 vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=17.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSU4_12 x offset4 up4_12 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTU4_13 up4_13 vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=17.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSU4_13 x offset4 up4_13 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTU4_14 up4_14 vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=17.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSU4_14 x offset4 up4_14 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTU4_15 up4_15 vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=17.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSU4_15 x offset4 up4_15 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTF00 fixed00 vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=17.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSF00 mirror vdd fixed00 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTF01 fixed01 vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=17.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSF01 mirror vdd fixed01 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTF02 fixed02 vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=17.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSF02 mirror vdd fixed02 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTF03 fixed03 vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=17.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSF03 mirror vdd fixed03 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTF04 fixed04 vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=17.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSF04 mirror vdd fixed04 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTF05 fixed05 vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=17.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSF05 mirror vdd fixed05 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTF06 fixed06 vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=17.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSF06 mirror vdd fixed06 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTF07 fixed07 vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=17.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSF07 mirror vdd fixed07 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTF08 fixed08 vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=17.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSF08 mirror vdd fixed08 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTF09 fixed09 vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=17.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSF09 mirror vdd fixed09 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTF10 fixed10 vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=17.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSF10 mirror vdd fixed10 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTF11 fixed11 vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=17.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSF11 mirror vdd fixed11 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTF12 fixed12 vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=17.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSF12 mirror vdd fixed12 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTF13 fixed13 vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=17.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSF13 mirror vdd fixed13 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTF14 fixed14 vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=17.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSF14 mirror vdd fixed14 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTF15 fixed15 vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=17.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSF15 mirror vdd fixed15 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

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
