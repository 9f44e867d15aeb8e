.subckt output_buffer inp inn out vbn vbp offset0 offset1 offset2 offset3 offset4 vdd vss

* TAIL BIAS
* The tails run at about a seventh of vbp's density and at L = 4, so that XMT stays saturated with 0.24 V
* across it at 4.5 V, -20 C and 2.8 V video (V_dsat 0.12 V). The main and auxiliary tails and their diode
* are one 32/4 unit, and the diode's current is a copy of vbn by vbn's own 4/2 device.
XTN tailbias vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTD0 tailbias tailbias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58
XTD1 tailbias tailbias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58
XTD2 tailbias tailbias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58
XTD3 tailbias tailbias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58

* INPUT PAIR
* Small gate area because the inp device draws its channel charge from the isolated hold node while the
* buffer slews. Each side is two 1.5/1 fingers, the halves of a cross-quad.
XMT0 tail tailbias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58
XMT1 tail tailbias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58
XMT2 tail tailbias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58
XMT3 tail tailbias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58
XMT4 tail tailbias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58
XMT5 tail tailbias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58
XMT6 tail tailbias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58
XMT7 tail tailbias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58
XMA0 mirror inn tail vdd sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMA1 mirror inn tail vdd sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMB0 x inp tail vdd sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMB1 x inp tail vdd sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
* dummies at both ends of both rows of the cross-quad and between its halves, off
XDA0 mirror vdd mirror vdd sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XDA1 x vdd x vdd sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XDA2 x vdd x vdd sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XDA3 mirror vdd mirror vdd sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XDA6 tail vdd tail vdd sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XDA7 tail vdd tail vdd sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=1 ad=0.435 as=0.435 pd=3.58 ps=3.58

* MIRROR LOAD
* W/L 6 rather than 3.3, because each side also carries half of the auxiliary tail. L = 8 because at 12/2
* the mirror's mismatch gave about 6.6 mV of the buffer's 11.5 mV offset sigma (60 samples of tt, seed 7):
* its gm is 2.5 times the pair's, and at one W/L and current its mismatch falls as 1/sqrt(WL) while its gm
* stays. At 48/8 the sigma is 9.66 mV.
XMM mirror mirror vss vss sky130_fd_pr__nfet_g5v0d10v5 w=48 l=8 ad=13.92 as=13.92 pd=96.58 ps=96.58
XMX x mirror vss vss sky130_fd_pr__nfet_g5v0d10v5 w=48 l=8 ad=13.92 as=13.92 pd=96.58 ps=96.58
* dummies at the mirror row's ends, every terminal on vss
XDM0 vss vss vss vss sky130_fd_pr__nfet_g5v0d10v5 w=12 l=8 ad=3.48 as=3.48 pd=24.58 ps=24.58
XDM1 vss vss vss vss sky130_fd_pr__nfet_g5v0d10v5 w=12 l=8 ad=3.48 as=3.48 pd=24.58 ps=24.58

* OFFSET TRIM
* An auxiliary pair steers part of its tail from the mirror node to x. Its gates sit across a ladder of
* equal res_high_po rungs, tapmid (halfway from tap 15 to tap 16) on XAA and the tap picked by the code on
* XAB, so code c gives (c - 15.5) rungs, 15.5 steps each way, and a higher code raises the line. The
* referred step is V_rung * gm_aux / gm1. The gm ratio is one of like devices at one density, so the
* mobility cancels in it, and V_rung is a fixed fraction of vref, so the rungs' temperature coefficient
* cancels too.

* AUXILIARY PAIR
XAT0 auxtail tailbias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58 ; a quarter of XMT
XAT1 auxtail tailbias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58
* Each side is two strings of four of the pair's own 1.5/1 fingers in series: W/L a quarter of the pair's
* at a quarter of its current, so both run at one density and the gm ratio is one of like devices. In
* series rather than narrow, because the kit's 0.75/1 PMOS fingers match poorly: with the pair split into
* four of them its offset sigma grew by 17 %, and an auxiliary pair of one finger added 6.3 mV more. A
* single 6/8 device on each side gave a span that moved up to 2.42 % from 27 C at sf_hot and -20 C.
XAA0a mirror tapmid xaa1a vdd sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XAA1a xaa1a tapmid xaa2a vdd sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XAA2a xaa2a tapmid xaa3a vdd sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XAA3a xaa3a tapmid auxtail vdd sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XAA0b mirror tapmid xaa1b vdd sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XAA1b xaa1b tapmid xaa2b vdd sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XAA2b xaa2b tapmid xaa3b vdd sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XAA3b xaa3b tapmid auxtail vdd sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XAB0a x select xab1a vdd sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XAB1a xab1a select xab2a vdd sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XAB2a xab2a select xab3a vdd sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XAB3a xab3a select auxtail vdd sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XAB0b x select xab1b vdd sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XAB1b xab1b select xab2b vdd sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XAB2b xab2b select xab3b vdd sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XAB3b xab3b select auxtail vdd sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
* dummies at the auxiliary row's ends
XDA4 mirror vdd mirror vdd sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XDA5 mirror vdd mirror vdd sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=1 ad=0.435 as=0.435 pd=3.58 ps=3.58

* LADDER REFERENCE
* vref is an NMOS diode at the density where its V_GS does not move with temperature (within 0.33 % from
* -20 to 85 C at every process), so the rungs need no current that follows the resistor.
XRP vref vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; L = 4 for low supply sensitivity
XRN vref vref vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1.2 l=2 ad=0.348 as=0.348 pd=2.98 ps=2.98

* vref follows the NMOS threshold from corner to corner (1.28 V at sf_hot to 1.41 V at fs_hot), and so does
* the step. 131 rungs put the largest corner's step under 2.5 mV (2.47 mV at fs_hot) and leave the
* smallest 2.18 mV (sf_hot), a range of about +-34 mV there.
* Ladder of 131 rungs from vref to vss with taps 0 to 31 at its nodes 80 to 111 (the rung from tap 15 to
* tap 16 as two halves of two rungs in parallel each, which meet at tapmid), bit inverters, and a binary
* tree of NMOS switches from the taps to select. Typed out by cells/output_buffer_trim.py.
* OFFSET TRIM UNITS
XRL000 rung001 vss vss sky130_fd_pr__res_high_po_0p69 l=11.4
XRL001 rung002 rung001 vss sky130_fd_pr__res_high_po_0p69 l=11.4
XRL002 rung003 rung002 vss sky130_fd_pr__res_high_po_0p69 l=11.4
XRL003 rung004 rung003 vss sky130_fd_pr__res_high_po_0p69 l=11.4
XRL004 rung005 rung004 vss sky130_fd_pr__res_high_po_0p69 l=11.4
XRL005 rung006 rung005 vss sky130_fd_pr__res_high_po_0p69 l=11.4
XRL006 rung007 rung006 vss sky130_fd_pr__res_high_po_0p69 l=11.4
XRL007 rung008 rung007 vss sky130_fd_pr__res_high_po_0p69 l=11.4
XRL008 rung009 rung008 vss sky130_fd_pr__res_high_po_0p69 l=11.4
XRL009 rung010 rung009 vss sky130_fd_pr__res_high_po_0p69 l=11.4
XRL010 rung011 rung010 vss sky130_fd_pr__res_high_po_0p69 l=11.4
XRL011 rung012 rung011 vss sky130_fd_pr__res_high_po_0p69 l=11.4
XRL012 rung013 rung012 vss sky130_fd_pr__res_high_po_0p69 l=11.4
XRL013 rung014 rung013 vss sky130_fd_pr__res_high_po_0p69 l=11.4
XRL014 rung015 rung014 vss sky130_fd_pr__res_high_po_0p69 l=11.4
XRL015 rung016 rung015 vss sky130_fd_pr__res_high_po_0p69 l=11.4
XRL016 rung017 rung016 vss sky130_fd_pr__res_high_po_0p69 l=11.4
XRL017 rung018 rung017 vss sky130_fd_pr__res_high_po_0p69 l=11.4
XRL018 rung019 rung018 vss sky130_fd_pr__res_high_po_0p69 l=11.4
XRL019 rung020 rung019 vss sky130_fd_pr__res_high_po_0p69 l=11.4
XRL020 rung021 rung020 vss sky130_fd_pr__res_high_po_0p69 l=11.4
XRL021 rung022 rung021 vss sky130_fd_pr__res_high_po_0p69 l=11.4
XRL022 rung023 rung022 vss sky130_fd_pr__res_high_po_0p69 l=11.4
XRL023 rung024 rung023 vss sky130_fd_pr__res_high_po_0p69 l=11.4
XRL024 rung025 rung024 vss sky130_fd_pr__res_high_po_0p69 l=11.4
XRL025 rung026 rung025 vss sky130_fd_pr__res_high_po_0p69 l=11.4
XRL026 rung027 rung026 vss sky130_fd_pr__res_high_po_0p69 l=11.4
XRL027 rung028 rung027 vss sky130_fd_pr__res_high_po_0p69 l=11.4
XRL028 rung029 rung028 vss sky130_fd_pr__res_high_po_0p69 l=11.4
XRL029 rung030 rung029 vss sky130_fd_pr__res_high_po_0p69 l=11.4
XRL030 rung031 rung030 vss sky130_fd_pr__res_high_po_0p69 l=11.4
XRL031 rung032 rung031 vss sky130_fd_pr__res_high_po_0p69 l=11.4
XRL032 rung033 rung032 vss sky130_fd_pr__res_high_po_0p69 l=11.4
XRL033 rung034 rung033 vss sky130_fd_pr__res_high_po_0p69 l=11.4
XRL034 rung035 rung034 vss sky130_fd_pr__res_high_po_0p69 l=11.4
XRL035 rung036 rung035 vss sky130_fd_pr__res_high_po_0p69 l=11.4
XRL036 rung037 rung036 vss sky130_fd_pr__res_high_po_0p69 l=11.4
XRL037 rung038 rung037 vss sky130_fd_pr__res_high_po_0p69 l=11.4
XRL038 rung039 rung038 vss sky130_fd_pr__res_high_po_0p69 l=11.4
XRL039 rung040 rung039 vss sky130_fd_pr__res_high_po_0p69 l=11.4
XRL040 rung041 rung040 vss sky130_fd_pr__res_high_po_0p69 l=11.4
XRL041 rung042 rung041 vss sky130_fd_pr__res_high_po_0p69 l=11.4
XRL042 rung043 rung042 vss sky130_fd_pr__res_high_po_0p69 l=11.4
XRL043 rung044 rung043 vss sky130_fd_pr__res_high_po_0p69 l=11.4
XRL044 rung045 rung044 vss sky130_fd_pr__res_high_po_0p69 l=11.4
XRL045 rung046 rung045 vss sky130_fd_pr__res_high_po_0p69 l=11.4
XRL046 rung047 rung046 vss sky130_fd_pr__res_high_po_0p69 l=11.4
XRL047 rung048 rung047 vss sky130_fd_pr__res_high_po_0p69 l=11.4
XRL048 rung049 rung048 vss sky130_fd_pr__res_high_po_0p69 l=11.4
XRL049 rung050 rung049 vss sky130_fd_pr__res_high_po_0p69 l=11.4
XRL050 rung051 rung050 vss sky130_fd_pr__res_high_po_0p69 l=11.4
XRL051 rung052 rung051 vss sky130_fd_pr__res_high_po_0p69 l=11.4
XRL052 rung053 rung052 vss sky130_fd_pr__res_high_po_0p69 l=11.4
XRL053 rung054 rung053 vss sky130_fd_pr__res_high_po_0p69 l=11.4
XRL054 rung055 rung054 vss sky130_fd_pr__res_high_po_0p69 l=11.4
XRL055 rung056 rung055 vss sky130_fd_pr__res_high_po_0p69 l=11.4
XRL056 rung057 rung056 vss sky130_fd_pr__res_high_po_0p69 l=11.4
XRL057 rung058 rung057 vss sky130_fd_pr__res_high_po_0p69 l=11.4
XRL058 rung059 rung058 vss sky130_fd_pr__res_high_po_0p69 l=11.4
XRL059 rung060 rung059 vss sky130_fd_pr__res_high_po_0p69 l=11.4
XRL060 rung061 rung060 vss sky130_fd_pr__res_high_po_0p69 l=11.4
XRL061 rung062 rung061 vss sky130_fd_pr__res_high_po_0p69 l=11.4
XRL062 rung063 rung062 vss sky130_fd_pr__res_high_po_0p69 l=11.4
XRL063 rung064 rung063 vss sky130_fd_pr__res_high_po_0p69 l=11.4
XRL064 rung065 rung064 vss sky130_fd_pr__res_high_po_0p69 l=11.4
XRL065 rung066 rung065 vss sky130_fd_pr__res_high_po_0p69 l=11.4
XRL066 rung067 rung066 vss sky130_fd_pr__res_high_po_0p69 l=11.4
XRL067 rung068 rung067 vss sky130_fd_pr__res_high_po_0p69 l=11.4
XRL068 rung069 rung068 vss sky130_fd_pr__res_high_po_0p69 l=11.4
XRL069 rung070 rung069 vss sky130_fd_pr__res_high_po_0p69 l=11.4
XRL070 rung071 rung070 vss sky130_fd_pr__res_high_po_0p69 l=11.4
XRL071 rung072 rung071 vss sky130_fd_pr__res_high_po_0p69 l=11.4
XRL072 rung073 rung072 vss sky130_fd_pr__res_high_po_0p69 l=11.4
XRL073 rung074 rung073 vss sky130_fd_pr__res_high_po_0p69 l=11.4
XRL074 rung075 rung074 vss sky130_fd_pr__res_high_po_0p69 l=11.4
XRL075 rung076 rung075 vss sky130_fd_pr__res_high_po_0p69 l=11.4
XRL076 rung077 rung076 vss sky130_fd_pr__res_high_po_0p69 l=11.4
XRL077 rung078 rung077 vss sky130_fd_pr__res_high_po_0p69 l=11.4
XRL078 rung079 rung078 vss sky130_fd_pr__res_high_po_0p69 l=11.4
XRL079 tap00 rung079 vss sky130_fd_pr__res_high_po_0p69 l=11.4
XRL080 tap01 tap00 vss sky130_fd_pr__res_high_po_0p69 l=11.4
XRL081 tap02 tap01 vss sky130_fd_pr__res_high_po_0p69 l=11.4
XRL082 tap03 tap02 vss sky130_fd_pr__res_high_po_0p69 l=11.4
XRL083 tap04 tap03 vss sky130_fd_pr__res_high_po_0p69 l=11.4
XRL084 tap05 tap04 vss sky130_fd_pr__res_high_po_0p69 l=11.4
XRL085 tap06 tap05 vss sky130_fd_pr__res_high_po_0p69 l=11.4
XRL086 tap07 tap06 vss sky130_fd_pr__res_high_po_0p69 l=11.4
XRL087 tap08 tap07 vss sky130_fd_pr__res_high_po_0p69 l=11.4
XRL088 tap09 tap08 vss sky130_fd_pr__res_high_po_0p69 l=11.4
XRL089 tap10 tap09 vss sky130_fd_pr__res_high_po_0p69 l=11.4
XRL090 tap11 tap10 vss sky130_fd_pr__res_high_po_0p69 l=11.4
XRL091 tap12 tap11 vss sky130_fd_pr__res_high_po_0p69 l=11.4
XRL092 tap13 tap12 vss sky130_fd_pr__res_high_po_0p69 l=11.4
XRL093 tap14 tap13 vss sky130_fd_pr__res_high_po_0p69 l=11.4
XRL094 tap15 tap14 vss sky130_fd_pr__res_high_po_0p69 l=11.4
XRL0950a tap16 tapmid vss sky130_fd_pr__res_high_po_0p69 l=11.4
XRL0950b tap16 tapmid vss sky130_fd_pr__res_high_po_0p69 l=11.4
XRL0951a tapmid tap15 vss sky130_fd_pr__res_high_po_0p69 l=11.4
XRL0951b tapmid tap15 vss sky130_fd_pr__res_high_po_0p69 l=11.4
XRL096 tap17 tap16 vss sky130_fd_pr__res_high_po_0p69 l=11.4
XRL097 tap18 tap17 vss sky130_fd_pr__res_high_po_0p69 l=11.4
XRL098 tap19 tap18 vss sky130_fd_pr__res_high_po_0p69 l=11.4
XRL099 tap20 tap19 vss sky130_fd_pr__res_high_po_0p69 l=11.4
XRL100 tap21 tap20 vss sky130_fd_pr__res_high_po_0p69 l=11.4
XRL101 tap22 tap21 vss sky130_fd_pr__res_high_po_0p69 l=11.4
XRL102 tap23 tap22 vss sky130_fd_pr__res_high_po_0p69 l=11.4
XRL103 tap24 tap23 vss sky130_fd_pr__res_high_po_0p69 l=11.4
XRL104 tap25 tap24 vss sky130_fd_pr__res_high_po_0p69 l=11.4
XRL105 tap26 tap25 vss sky130_fd_pr__res_high_po_0p69 l=11.4
XRL106 tap27 tap26 vss sky130_fd_pr__res_high_po_0p69 l=11.4
XRL107 tap28 tap27 vss sky130_fd_pr__res_high_po_0p69 l=11.4
XRL108 tap29 tap28 vss sky130_fd_pr__res_high_po_0p69 l=11.4
XRL109 tap30 tap29 vss sky130_fd_pr__res_high_po_0p69 l=11.4
XRL110 tap31 tap30 vss sky130_fd_pr__res_high_po_0p69 l=11.4
XRL111 rung112 tap31 vss sky130_fd_pr__res_high_po_0p69 l=11.4
XRL112 rung113 rung112 vss sky130_fd_pr__res_high_po_0p69 l=11.4
XRL113 rung114 rung113 vss sky130_fd_pr__res_high_po_0p69 l=11.4
XRL114 rung115 rung114 vss sky130_fd_pr__res_high_po_0p69 l=11.4
XRL115 rung116 rung115 vss sky130_fd_pr__res_high_po_0p69 l=11.4
XRL116 rung117 rung116 vss sky130_fd_pr__res_high_po_0p69 l=11.4
XRL117 rung118 rung117 vss sky130_fd_pr__res_high_po_0p69 l=11.4
XRL118 rung119 rung118 vss sky130_fd_pr__res_high_po_0p69 l=11.4
XRL119 rung120 rung119 vss sky130_fd_pr__res_high_po_0p69 l=11.4
XRL120 rung121 rung120 vss sky130_fd_pr__res_high_po_0p69 l=11.4
XRL121 rung122 rung121 vss sky130_fd_pr__res_high_po_0p69 l=11.4
XRL122 rung123 rung122 vss sky130_fd_pr__res_high_po_0p69 l=11.4
XRL123 rung124 rung123 vss sky130_fd_pr__res_high_po_0p69 l=11.4
XRL124 rung125 rung124 vss sky130_fd_pr__res_high_po_0p69 l=11.4
XRL125 rung126 rung125 vss sky130_fd_pr__res_high_po_0p69 l=11.4
XRL126 rung127 rung126 vss sky130_fd_pr__res_high_po_0p69 l=11.4
XRL127 rung128 rung127 vss sky130_fd_pr__res_high_po_0p69 l=11.4
XRL128 rung129 rung128 vss sky130_fd_pr__res_high_po_0p69 l=11.4
XRL129 rung130 rung129 vss sky130_fd_pr__res_high_po_0p69 l=11.4
XRL130 vref rung130 vss sky130_fd_pr__res_high_po_0p69 l=11.4
XIP0 offsetb0 offset0 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XIN0 offsetb0 offset0 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIP1 offsetb1 offset1 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XIN1 offsetb1 offset1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIP2 offsetb2 offset2 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XIN2 offsetb2 offset2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIP3 offsetb3 offset3 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XIN3 offsetb3 offset3 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIP4 offsetb4 offset4 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XIN4 offsetb4 offset4 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSL0_00 pick0_00 offsetb0 tap00 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSH0_00 pick0_00 offset0 tap01 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSL0_01 pick0_01 offsetb0 tap02 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSH0_01 pick0_01 offset0 tap03 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSL0_02 pick0_02 offsetb0 tap04 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSH0_02 pick0_02 offset0 tap05 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSL0_03 pick0_03 offsetb0 tap06 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSH0_03 pick0_03 offset0 tap07 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSL0_04 pick0_04 offsetb0 tap08 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSH0_04 pick0_04 offset0 tap09 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSL0_05 pick0_05 offsetb0 tap10 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSH0_05 pick0_05 offset0 tap11 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSL0_06 pick0_06 offsetb0 tap12 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSH0_06 pick0_06 offset0 tap13 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSL0_07 pick0_07 offsetb0 tap14 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSH0_07 pick0_07 offset0 tap15 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSL0_08 pick0_08 offsetb0 tap16 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSH0_08 pick0_08 offset0 tap17 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSL0_09 pick0_09 offsetb0 tap18 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSH0_09 pick0_09 offset0 tap19 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSL0_10 pick0_10 offsetb0 tap20 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSH0_10 pick0_10 offset0 tap21 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSL0_11 pick0_11 offsetb0 tap22 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSH0_11 pick0_11 offset0 tap23 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSL0_12 pick0_12 offsetb0 tap24 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSH0_12 pick0_12 offset0 tap25 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSL0_13 pick0_13 offsetb0 tap26 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSH0_13 pick0_13 offset0 tap27 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSL0_14 pick0_14 offsetb0 tap28 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSH0_14 pick0_14 offset0 tap29 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSL0_15 pick0_15 offsetb0 tap30 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSH0_15 pick0_15 offset0 tap31 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSL1_00 pick1_00 offsetb1 pick0_00 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSH1_00 pick1_00 offset1 pick0_01 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSL1_01 pick1_01 offsetb1 pick0_02 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSH1_01 pick1_01 offset1 pick0_03 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSL1_02 pick1_02 offsetb1 pick0_04 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSH1_02 pick1_02 offset1 pick0_05 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSL1_03 pick1_03 offsetb1 pick0_06 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSH1_03 pick1_03 offset1 pick0_07 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSL1_04 pick1_04 offsetb1 pick0_08 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSH1_04 pick1_04 offset1 pick0_09 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSL1_05 pick1_05 offsetb1 pick0_10 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSH1_05 pick1_05 offset1 pick0_11 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSL1_06 pick1_06 offsetb1 pick0_12 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSH1_06 pick1_06 offset1 pick0_13 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSL1_07 pick1_07 offsetb1 pick0_14 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSH1_07 pick1_07 offset1 pick0_15 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSL2_00 pick2_00 offsetb2 pick1_00 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSH2_00 pick2_00 offset2 pick1_01 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSL2_01 pick2_01 offsetb2 pick1_02 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSH2_01 pick2_01 offset2 pick1_03 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSL2_02 pick2_02 offsetb2 pick1_04 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSH2_02 pick2_02 offset2 pick1_05 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSL2_03 pick2_03 offsetb2 pick1_06 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSH2_03 pick2_03 offset2 pick1_07 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSL3_00 pick3_00 offsetb3 pick2_00 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSH3_00 pick3_00 offset3 pick2_01 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSL3_01 pick3_01 offsetb3 pick2_02 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSH3_01 pick3_01 offset3 pick2_03 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSL4_00 select offsetb4 pick3_00 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSH4_00 select offset4 pick3_01 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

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
