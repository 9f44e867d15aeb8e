Design notes
============

Each design failure met so far, with its cause and the fix. Figures are from the schematic, in
runs of 2026-12-24, unless a note says otherwise.

Output buffer
-------------

Impact ionization in the second-stage load
   With the PMOS load drawn at L = 2 um, the buffer's DC gain at a 0.8 V output fell to 73.0 dB at
   ss_cold and 68.3 dB at slow-hot. The kit's pfet model for lengths of 2 to 4 um gives an
   impact-ionization current of 18 uA out of 108 uA at 3.7 V across the device in the ss corner,
   which flows from the n-well into the output and cuts the output resistance to a third. The load
   is now drawn at L = 4 um (160/4, the same W/L), where that current is negligible, and the gain is
   at least 78.9 dB at every corner and crossing.

Input charge kick on the hold node
   With a 4/1 input pair the inp device re-formed its channel from the isolated 1 pF hold node as
   the tail rose during a positive slew, a kick of +2.97 mV at tt against a 3 mV target. A 3/1 pair
   brings it to +2.46 mV (+3.08 mV at ff_hot) and keeps the gain above 78.9 dB.

Compensation capacitor plate size
   A single 44.7 um MIM plate for the Miller capacitor breaks the kit's KLayout rule capm.6, which
   flags plates wider than 40 um. The 4 pF is made of four 22.2 um plates, the size of the hold
   capacitor.

Tail headroom at the top of the input range
   At ss_cold with 4.5 V and a 2.8 V input the tail has 0.21 V across it against 0.28 V needed to
   stay saturated, and its current falls to about 17.7 uA. The offset only moves from 0.03 mV to
   0.11 mV, so the tail was left as it is.

Sampling pulse and edges
------------------------

Pulse width followed the supply
   The one-shot's trip point is an NMOS gate-source voltage, which does not follow vdd, yet t_w
   still fell by about 10 %/V at ss_cold. The 8/2 PMOS current source had 3 to 4 V across it, and
   its current rose by 13 %/V through its output resistance. The ramp source and the trip-point
   load are now 16/4, and the supply sensitivity is −3.6 %/V. The longest pulse is then no longer
   at the highest supply, and the high-capacitance case at 5.5 V ends SMP's fall at 81.3 ns.

Long-channel keepers slowed the edge
   Weak cross-coupled inverters drawn at L = 4 to 8 um loaded SMP and SMPB with their gate area,
   took the SMP fall from 0.39 ns to 1.2 ns and spread the skew between sf_hot and fs_hot to
   215 ps. Short-channel keepers at about a quarter of the last stage's drive fixed it.

Slow first-cut last stage spread the skew
   A last stage at L = 2 um (0.7 to 1.0 ns fall) gave −62 ps at sf_hot and +44 ps at fs_hot
   (``runs/edges_before_sizing.txt``), and stronger keepers pushed it to −175 ps, because the skew
   spread between the skewed corners grows with the fall time. The last stage is now at
   L = 1 um, with a fall of 0.23 to 0.31 ns and a skew within 20 ps. Note that in these runs the
   keepers do not reduce skew, and act as load.

Finger drivers out of step with SMPB
   At L = 0.5 um the eight-unit finger's gate turned off 300 to 600 ps ahead of SMPB, and with a
   strict 1:2:4:8 ratio at minimum width the one-unit finger turned off up to 325 ps late, since
   its wire load dominates its gate. Each NAND is now sized to its finger's gate plus its wire, at
   L = 1 um, and every enabled finger switches within 33 ps of SMPB.

Switch
------

The switch PMOS conducts at 1.65 V
   The plan took the PMOS as at or below threshold at 1.65 V. With the kit's models it is 0.10 V
   (ss_cold) to 0.51 V (fs_hot) above threshold (``runs/switch_thresholds.csv``), so the 1.65 V
   balance is NMOS channel charge against PMOS overlap and some PMOS channel charge. The width
   relation is fitted by simulation, so the sizing holds, but fs_hot has the largest untrimmed
   pedestal (+1.1 mV), which the trim takes out.

The narrowest NMOS is set by the fingers, not by settling
   Eight minimum-width units at code 8 plus a base PMOS that can be drawn need W_p of at least
   3.78 um, which the width relation maps to W_n of at least 1.52 um. The 1 kohm source and the
   1 pF hold node settle to under 1 uV within t_w at that width, so the search sits at this floor
   plus the drawn-width tolerance.

The lowest RPV falls as W_n grows
   The lowest RPV over the cases is the 0.8 V write, set by injection, and it falls as W_n grows,
   so widening W_n to lift the lowest RPV back into the band moves the wrong way. Each candidate
   case now bounds the side of W_n that it moves with, from the sign of its RPV change across the
   range, and a synthetic test holds the search to it.

Transient stopped at an odd end time
   A check run ending at 119.215 ns stopped with "Timestep too small" at its last point. The search
   decks now end on a whole nanosecond after the read point.

The search's fall time against the column's
   The search drives the switch gates with t_f at its budget bound of 1.3 ns, while the last
   stage gives 0.23 to 0.31 ns. Both lie in the fast turn-off regime for a 1 pF hold node, so the
   split of channel charge hardly changes, and the write and trim benches on the whole column
   show RPV and pedestal within their limits at the faster edge.

Bias
----

Three legs in place of two
   The plan gave the bias cell 20 uA. A vbn taken straight from the pin's diode would carry the
   pin's noise into every NMOS mirror, so the pin diode feeds a PMOS diode (vbp), which feeds a
   separate NMOS diode (vbn). This costs a third 10 uA leg, 0.05 mW, and the column draws 0.75 mW
   at tt against the 1.2 mW limit.
