Design notes
============

These notes keep each design failure met so far, with its cause and its fix. Figures are from
the schematic in runs of 2026-12-24 unless a note names another run.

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
   the tail rose during a positive slew, which gave a kick of +2.97 mV at tt against a 3 mV
   target. A 3/1 pair keeps the gain above 78.9 dB, and its kick after a 2 V plus step is
   +2.46 mV at tt and +3.09 mV at ff_hot in the model bench's block runs (sign-off run of CI,
   2026-12-24).

Compensation capacitor plate size
   A single 44.7 um MIM plate for the Miller capacitor breaks the kit's KLayout rule capm.6, which
   flags plates wider than 40 um. The 4 pF is made of four 22.2 um plates, the size of the hold
   capacitor.

Tail headroom at the top of the input range
   At ss_cold with 4.5 V and a 2.8 V input the tail has 0.21 V across it against 0.28 V needed to
   stay saturated, and its current falls to about 17.7 uA. The offset only moves from 0.03 mV to
   0.11 mV, so the tail was left as it is.

Random offset reaches RPV untrimmed
   With the kit's mismatch models at tt, RPV after trim leaves 99 to 101 % in 4 of 10 samples,
   from 98.26 to 103.47 % (extracted core, sign-off run of CI, 2026-12-24). An earlier run on
   the schematic core gave 7 of 10. Each sample's error is nearly constant over the video range.
   It is the buffer's offset, which the trim does not correct because it reads the line after
   turn-off less the line in track, and the offset cancels in that difference. The offset bench
   gives σ 9.4 mV over 20 samples in the same run. The kit's threshold coefficients are 12 mV·um
   for the g5v0d10v5 PMOS (marked as an estimate in the kit) and 8.2 mV·um for the NMOS. The 3/1
   input pair then gives 9.8 mV, and the 8/2 mirror gives 2.9 mV, which counts 1.7 times at the
   input since the mirror runs at gm/I_D = 8.1 /V against the pair's 4.7 /V. Together that is
   about 11 mV, or 1.4 % at 0.8 V, where the budget without mismatch already takes 7.5 of the
   8 mV.

   Area buys little here. Four times the area halves σ, but the pair's gate charge is drawn from
   the isolated hold node, so the input kick (2.46 mV at 3 um²) grows to about 10 mV, the hold
   node gains the pair's gate capacitance, and the larger mirror lowers the first stage's second
   pole. The mirror's share can be cut without touching the hold node by drawing it longer at a
   larger overdrive, which leaves about 10 mV from the pair. Meeting 99 to 101 % in every
   sample needs the offset inside the trim: a trim read of the line against the video at test,
   with a few offset-trim bits on the mirror, or an auto-zeroed first stage. The specification
   holds RPV without mismatch, so the row rpv_mismatch is stretch and the choice is open.

Sampling pulse and edges
------------------------

Pulse width followed the supply
   The one-shot's trip point is an NMOS gate-source voltage, which does not follow vdd, yet t_w
   still fell by about 10 %/V at ss_cold. The 8/2 PMOS current source had 3 to 4 V across it, and
   its current rose by 13 %/V through its output resistance. The ramp source and the trip-point
   load are now 16/4, and the supply sensitivity is −3.6 %/V. The longest pulse is then no longer
   at the highest supply. The high-capacitance case at 5.5 V ends SMP's fall at 81.7 ns (ss_cold,
   extracted core, sign-off run of CI, 2026-12-24).

Long-channel keepers slowed the edge
   Weak cross-coupled inverters drawn at L = 4 to 8 um loaded SMP and SMPB with their gate area,
   took the SMP fall from 0.39 ns to 1.2 ns and spread the skew between sf_hot and fs_hot to
   215 ps. Short-channel keepers at about a quarter of the last stage's drive fixed it.

Slow first-cut last stage spread the skew
   A last stage at L = 2 um gave a fall of 0.76 to 0.94 ns and a skew of −62 ps at sf_hot and
   +44 ps at fs_hot (``runs/edges_before_sizing.txt``). Stronger keepers pushed it to −175 ps,
   because the skew spread between the skewed corners grows with the fall time. The last stage
   is now at L = 1 um. On the extracted core it falls in 0.30 to 0.39 ns, and the skew stays
   within ±29.4 ps, its worst at sf_hot (sign-off run of CI, 2026-12-24). Note that in these
   runs the keepers do not reduce skew and act as load.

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
   relation is fitted by simulation, so the sizing holds. fs_hot has the largest pedestal at
   code 8, +1.05 mV in the search's trim check (``runs/search.csv``), and the trim takes it
   out.

The narrowest NMOS is set by the fingers, not by settling
   Eight minimum-width units at code 8 plus a base PMOS that can be drawn need W_p of at least
   3.78 um, which the width relation maps to W_n of at least 1.53 um. The 1 kohm source and the
   1 pF hold node settle to under 1 uV within t_w at that width, so the search sits at this floor
   plus the drawn-width tolerance (``runs/search.csv``).

The lowest RPV falls as W_n grows
   The lowest RPV over the cases is the 0.8 V write, set by injection, and it falls as W_n grows,
   so widening W_n to lift the lowest RPV back into the band moves the wrong way. Each candidate
   case now bounds the side of W_n that it moves with, from the sign of its RPV change across the
   range, and a synthetic test holds the search to it.

Transient stopped at an odd end time
   A check run ending at 119.215 ns stopped with "Timestep too small" at its last point. The search
   decks now end on a whole nanosecond after the read point.

The search chose edges that the path does not make
   The search drove the switch gates with t_r at the top of its grid (6 ns) and t_f fixed at its
   budget bound (1.31 ns), while the drawn last stage gives about 1.0 ns and 0.30 ns at tt. The
   window does not move with t_r, but W_n,max falls from 4.13 to 3.28 um as t_f falls from
   1.31 to 0.30 ns, because a faster turn-off leaves more channel charge on the hold node. So the
   old choice was not the pulse that is built. The search now runs the edges testbench on the
   sampling path first, brackets W_n over t_r and t_f from those edges to the tops of their
   ranges, and keeps the built edges if their window holds the width margin. It also checks
   every corner at that corner's own edges and pulse width. Taking the width relation at the
   built edges moved the W_n floor from 1.52 to 1.53 um, so the switch became 1.58 um NMOS and
   3.94 um PMOS at code 8.

Core layout
-----------

The core is drawn by ``layout/core.py`` (``make layout``) and measures 28.9 by 45.2 um
(1306 um²). The switch row sits under the MIM plate, with the hold strap between them and the
video bus on the far side of the row. The finger lines g0 to g3, then SMPB and SMP as a pair,
run under the video bus, and the last stage, keepers and finger NANDs sit below them in one
standard-cell style row. Figures below are from ``make layout`` and
``signoff extract signoff/core.toml core`` of 2026-12-24 (capacitance only).

.. list-table:: Extracted coupling to the hold net
   :header-rows: 1

   * - Net
     - fF
   * - g0 / g1 / g2 / g3
     - 0.029 / 0.056 / 0.119 / 0.229
   * - SMP / SMPB
     - 0.084 / 0.035
   * - video
     - 1.44
   * - vdd / vss
     - 1.53 / 7.43

First DRC run
   The base PMOS has its own diffusion, 0.58 um wide against the units' 0.42 um, and the
   implant of each island broke the 0.38 um psdm spacing rule across the 0.45 um gaps. One psdm
   box now covers the whole switch row. The mcon columns were also centred with no end margin,
   which left 0.02 um of met1 at the ends against 0.06 um. Both are fixed, and the KLayout deck
   and Magic's rules are clean.

Dummy units and LVS
   The first comparison counted 18 PMOS in the layout against 17 in the schematic, with the
   two dummy units (gate on vdd, source and drain on video) merged into one device and kept.
   The switch schematic now holds both dummies, which only add junction capacitance on the
   video input.

Finger-line coupling
   The finger lines run on the far side of the row, so each finger's coupling to the hold net
   comes from its own gates beside the hold contacts, about 0.03 fF a unit. That scales every
   finger's weight alike, by about a third over the schematic, and the trim steps stay of one
   sign.

Trim steps above 1.0 mV at ff_hot
   In the first sign-off run of the drawn core the row ``trim_step`` failed at ff_hot, with
   steps up to 1.008 mV (0.82 mV at tt). Every step that turns g0 on was about a third larger
   than the others, and the one-unit finger coupled 0.047 fF to the hold net against 0.028 fF a
   unit for the rest. Its gate sat right under the via stack that takes the hold strap up to
   the MIM's top plate. The stack now stands between the PMOS and NMOS guard rings, over no
   gate. g0 couples 0.029 fF, and the steps are 0.65 to 0.75 mV at tt and 0.74 to 0.93 mV at
   ff_hot (``signoff sim signoff/thrensa.toml trim_steps``, 2026-12-24).

Video feedthrough moved the trim code
   The source and drain contacts of the row alternate between video and hold at a 0.79 um pitch,
   and their li and met1 straps give 1.44 fF from video to hold. With the switch open, a video
   step of 1 V after the interval moves the hold node by about 1.4 mV. The trim run moves the
   video 1.15 V after turn-off, so the pedestal at code 8 went from −0.07 mV on the schematic to
   +2.6 mV on the extracted core at tt, and the trim code from 8 to 4. The range still reaches
   −3.1 mV at code 0. The strap coupling is in the nature of a row of shared diffusion, so it was
   left and the trim takes it out at 1.65 V. By this estimate the rest shows in RPV as about
   +0.15 points at 0.8 V and −0.16 points at 2.8 V, where the next pixel moves the video by 2 V.
   The worst write of the sign-off run of CI (ff_hot, minus write to 0.8 V at code 4, 99.71 %),
   rerun from its own deck with the waveforms saved, shows it. The hold node steps to 795.8 mV
   at turn-off, rises to 798.9 mV when the video moves to 2.8 V, then falls to 797.7 mV while
   the buffer slews down, and the line settles at 797.6 mV 0.42 us after SMP falls.

SMP and SMPB coupling
   SMP couples 0.084 fF to the hold net and SMPB 0.035 fF, since the NMOS gate is 2.7 times as
   wide as the base PMOS gate. The difference gives a common kick of about 0.25 mV, which the
   trim absorbs.

Fall time on the extracted core
   The extracted SMP fall is 0.30 ns at tt and 0.39 ns at fs_hot in the edges testbench, so
   ε_f = 0.30 and (1+ε_f)·t_f = 0.39 ns against the 1.7 ns aimed at (sign-off run of CI,
   2026-12-24). The core alone, driven by the sampling buffer (bench ``core_edges``), gives
   0.31 to 0.40 ns in the core's own sign-off of that run. In that bench at fs_hot
   (code 8, video held at 1.65 V) SMP first rises 0.26 V above the supply as its input edge
   couples through, then falls from 90 % to 10 % between 101.94 and 102.34 ns. SMPB crosses
   50 % together with SMP and g3 30 ps later. The hold node dips by 1.7 mV while the NMOS
   still conducts, then steps to +1.69 mV as the PMOS devices turn off, and stays within 13 uV
   of that from 103 ns on.

Column model
------------

What the hold node carries at tt
   The model bench's hold runs split the hold node's error at tt, code 4 (extracted core,
   ``signoff sim signoff/thrensa.toml model --corner tt``, 2026-12-24). With nothing to slew, the
   switch leaves −3.19 mV at 0.8 V, −1.93 mV at 1.65 V and +0.95 mV at 2.8 V, 5 ns after SMP
   falls. The video's move to the far end then adds 1.42 mV per volt through the 1.44 fF of the
   row's straps, and the buffer's input pair adds +2.46 mV after a 2 V plus step and −0.98 mV
   after a 2 V minus step while it slews. At 1.65 V the trim nulls the sum of the first two
   (−1.93 + 1.63 mV), not the injection alone. The model keeps the three terms apart, so a chip
   simulation whose next pixel is not at the far end still gets the hold node right. The
   hold run from 1.65 V to itself, rerun from its own deck with the hold node and SMP saved,
   shows the hold node at 1648.05 mV after track falls and 1648.07 mV 5 ns after the strobe's
   SMP fall. It rises 1.55 mV within 1 ns when the video steps to 2.8 V, then creeps to
   1649.69 mV over the next 1.4 us. The cause of that last 0.07 mV was not looked into.

The model's worst write at ff_hot
   The model bench's largest difference in the sign-off run of CI (2026-12-24) is at ff_hot, on
   the plus write at 0.8 V with code 4, where the model reads 0.010 points low. That write was
   rerun from its own deck (extracted core) with the hold node, SMP, SMPB, line and video saved.
   SMP is above 50 % from 2.7013 to 2.7627 us, and SMPB crosses 50 % at the same instant. The
   hold node has reached 800.0 mV by the end of the pulse, and 5 ns after turn-off it is at
   795.8 mV, which is the model's pedestal of −4.18 mV. When the video moves to 2.8 V at 2.80 us
   the hold node rises to 798.9 mV. The line swings around these few millivolts, from
   804.5 mV just after turn-off to 789.4 mV at 2.87 us, and is within 0.3 mV of its final level
   from 3.5 us on. After that the hold node creeps up by 0.14 mV to 799.11 mV at the read, and
   the line follows 0.21 mV below it, as the buffer-alone offset run gives (−0.20 mV). The model
   has no leakage term, and the hold run reads its final level 1.5 us after the strobe, not
   2.46 us. The creep it leaves out is about 0.01 points at 0.8 V. A first rerun of these decks
   with a ``.spiceinit`` that set only ``num_threads=1``, without the project's other settings
   (``ngbehavior=hsa`` among them), gave an offset of −0.55 mV in place of −0.20 mV. Which
   setting makes the difference was not isolated, so decks are rerun only through the
   project's runner or with its ``.spiceinit``.

Sweep testbench that never ended
   The first model sweep ran for over 20 minutes on one corner. Each point of the sweep
   testbench waited for an absolute time to put the start level on the video bus, and that time
   lay 0.25 ns before the end of the previous point's read. The negative delay became a huge
   unsigned one, and the model's time step ran on toward it. The start level is now put on the
   bus as soon as the read ends, 20 ns before the strobe, and a sweep of 201 points takes about
   20 s.

Bias
----

Three legs in place of two
   The bias cell has three 10 uA legs. XMN1 mirrors the pin diode into a PMOS diode (vbp), and
   XMP2 mirrors vbp into a separate NMOS diode (vbn). So vbn is a copy of the pin current through
   two mirrors, and noise on the pin reaches vbn as well. The third leg costs 0.05 mW, and the
   column draws 0.76 mW at tt against the 1.2 mW limit (schematic, sign-off run of CI,
   2026-12-24).
