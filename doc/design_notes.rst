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
