Thrensa line noise: output buffer on the column line from .noise, with kT/C of the hold node
.param vdd=5
.include $ROOT/cells/hold_cap.spice

* KLU breaks .noise, so the Sparse 1.3 solver is selected.
.options sparse

* SUPPLY AND BIAS
VDD vdd 0 {vdd}
.param ibias=10u
IREF vdd ibias {ibias}
Xbias ibias vbn vbp vdd 0 bias

* SOURCE
* 1 kohm and 1 pF stand in for the switch and the hold node. The resistor is noiseless because
* the switch's noise reaches the line as the kT/C sampled at turn-off, added below.
VIN drive 0 dc 1.65 ac 1
RSRC drive inp 1k noisy=0
CHOLD inp 0 1p

* OFFSET TRIM AT MID-SCALE
Roffset0 offset0 0 10k
Roffset1 offset1 0 10k
Roffset2 offset2 0 10k
Roffset3 offset3 0 10k
Roffset4 vdd offset4 10k
Xbuffer inp line line vbn vbp offset0 offset1 offset2 offset3 offset4 vdd 0 output_buffer

* LINE
* The ladder is noiseless, so that the figure is the buffer's own. The line's thermal noise is
* the panel's.
R1 line l1 200 noisy=0
C1 l1 0 2p
R2 l1 l2 200 noisy=0
C2 l2 0 2p
R3 l2 l3 200 noisy=0
C3 l3 0 2p
R4 l3 l4 200 noisy=0
C4 l4 0 2p
R5 l4 l5 200 noisy=0
C5 l5 0 2p
R6 l5 l6 200 noisy=0
C6 l6 0 2p
R7 l6 l7 200 noisy=0
C7 l7 0 2p
R8 l7 l8 200 noisy=0
C8 l8 0 2p
R9 l8 l9 200 noisy=0
C9 l9 0 2p
R10 l9 l10 200 noisy=0
C10 l10 0 2p

* POLY RESISTOR ALONE
VPOLY poly_source 0 dc 0 ac 1
RPOLY poly_source poly 1meg noisy=0
XPOLY poly 0 0 sky130_fd_pr__res_high_po_1p41 l=16
CPOLY poly 0 1p

* HOLD NODE AT TURN-OFF
* The switch's channel into the hold capacitor, whose kT/C reaches the line at the buffer's unity
* gain. The resistor's value drops out of kT/C, and 1 Mohm puts the pole at 160 kHz, well inside
* the range integrated.
VKTC ktc_source 0 dc 0 ac 1
RKTC ktc_source held 1meg
Xhold held 0 hold_cap

.control
set num_threads=1

* BUFFER AT THE FAR END
* The far end is read because the ladder stands for the line that every pixel sees the buffer
* through. At the near end the output stage's own noise (XMD, XML) runs on above 1 GHz into the
* small capacitance ahead of the first section, and the integral does not converge.
* Flicker noise below 1 Hz is left out, since it drifts too slowly to tell from offset.
noise v(l10) vin dec 20 1 100meg
let below = 1e6 * onoise_total
set below = "$&below"
noise v(l10) vin dec 20 1 1g 1
let line = 1e6 * onoise_total
let top_decade = 100 * (1 - ($below / line)^2)
echo noise_line_uv = $&line
echo noise_top_decade_pct = $&top_decade
set line = "$&line"

* POLY RESISTOR NOISE
* A poly resistor whose model makes no noise would lower the figure unseen, so the run stops. The
* check runs on a lone resistor of the nulling resistor's kind, because the extracted buffer's
* devices carry the extractor's names.
noise v(poly) vpoly dec 20 1 1g 1
let rbody = "onoise_total_r.xpoly.x0.rbody"
let rhead = "onoise_total_r.xpoly.x0.rhead"
let poly_noise = 1e6 * sqrt(rbody^2 + rhead^2)
echo noise_poly_resistor_uv = $&poly_noise
if poly_noise <= 0
  echo Error: the kit's res_high_po model makes no noise
  quit 1
end

* kT/C OF THE HOLD NODE
noise v(held) vktc dec 20 1 1g
let ktc = 1e6 * onoise_total
let total = sqrt($line^2 + ktc^2)
echo noise_ktc_uv = $&ktc
echo noise_total_uv = $&total
.endc

.end
