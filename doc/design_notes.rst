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

Random offset reached RPV untrimmed
   With the kit's mismatch models at tt, RPV after trim left 99 to 101 % in 4 of 10 samples,
   from 98.26 to 103.47 % (extracted core, sign-off run of CI of the first 2026-12-24 landing,
   before the offset trim). Each sample's error was nearly constant over the video range. It was
   the buffer's offset, which the switch trim does not correct because it reads the line after
   turn-off less the line in track, and the offset cancels in that difference. The offset bench
   gave σ 9.4 mV over 20 samples. The kit's threshold coefficients are 12 mV·um for the g5v0d10v5
   PMOS (marked as an estimate in the kit) and 8.2 mV·um for the NMOS. The 3/1 input pair then
   gives 9.8 mV, and the 8/2 mirror 2.9 mV, which counts 1.7 times at the input since the mirror
   runs at gm/I_D = 8.1 /V against the pair's 4.7 /V. Together that is about 11 mV, or 1.4 % at
   0.8 V.

   Area buys little here, because the inp device takes its channel charge from the isolated hold
   node while the buffer slews. A 12/4 um pair in place of the 3/1 um one moved the minus write
   at 0.8 V by −15.9 mV and the plus write at 2.8 V by +29.0 mV at tt. The pair therefore keeps
   its size and the offset is trimmed at test, before the switch (next note).

Offset trim, first cut
   This was the trim of the first landing, replaced since by the auxiliary pair (see "Trim that
   follows the pair's gm" below). A 5-bit current DAC works into the first stage. Bit k switches 2^k unit sinks onto x through a
   0.42/0.5 um switch at each unit's drain, and 16 balance units, whose switches are held on, sink
   from the mirror node. Code c then leaves c − 16 units of imbalance, and a higher code raises
   the line. The units are 0.42/17.5 um NMOS on vbn, about 115 nA each. XMM and XMX went from 8 to
   6.6 um, because the balance units take about 1.9 uA from XMM and the mirror must stay at
   XMD's density. At code 16 the offset is −0.04 mV at tt, against −0.05 mV before.

   The step is 2.41 mV at tt and every step has one sign at every corner, from 2.04 mV (ss_cold)
   to 3.12 mV (ff_hot). Code 0 is 38.6 mV below code 16 and code 31 is 36.2 mV above it at tt.
   XMX keeps at least 0.69 V of V_DS − V_dsat at every code and corner (sf_hot is the least), and
   the least margin of a unit on x is 0.58 V (``make buffer-codes``, ``runs/buffer_codes.csv``,
   2026-12-24, schematic buffer). The phase margin at codes 0 and 31 is 75.5 to 85.4° over the
   corners, within 0.2° of code 16's (loop bench, ``signoff sim`` at each corner, 2026-12-24).

The worst write with the offset trim
   The worst write of the sign-off run of CI at commit cc91102 is the minus write to 0.8 V at
   ff_hot (switch code 4, offset code 16, RPV 99.73 %). Rerun from its own deck with the hold
   node, SMP, SMPB, line and video saved, SMP is above 50 % from 2.701 to 2.762 us and SMPB
   crosses with it. The hold node reaches 800.0 mV and is at 795.8 mV 5 ns after turn-off. It
   rises to 798.8 mV when the video moves to 2.8 V at 2.80 us, then falls to 797.7 mV while the
   buffer slews down. The line falls from 2.54 V, undershoots to 793.1 mV at 3.29 us, is within
   0.5 mV of its final level from 3.5 us on, and reads 797.8 mV at the end of the line, 0.07 mV
   below the hold node, as the buffer's offset at code 16 gives. This is the waveform of the
   first landing's worst write to within 0.2 mV, so the trim DAC leaves the write as it was.

Mirror-ratio trim gave unequal steps
   The first trim switched unit copies of XMM in beside XMX. Its step fell from 2.52 to 1.88 mV
   across the codes, because every unit switched in also adds to the ratio's denominator. A DAC
   of fixed unit currents gives equal steps.

PMOS trim sources cost gain
   PMOS unit sources from vbp into x sat at about 4.5 V from source to drain, where the kit's
   PMOS drain current rises steeply with voltage (152 nA at the terminal against 115 nA in the
   channel at ff_hot). They cut the DC gain from 87.4 to 81.5 dB at ff_hot. NMOS sinks sit at
   about 1 V and cost nothing.

Trim unit length past the model range
   A 26 um PMOS unit gave "could not find a valid modelname", because the kit's g5v0d10v5 models
   stop at L = 20.2 um. The units are drawn at 17.5 um.

Loop break lost under the Sparse solver
   With 1 F loop-break capacitors, the Sparse 1.3 solver lost one buffer's loop gain above a few
   kHz (a false 0 dB crossing at 30 kHz, once at code 31 at ff_hot and once on the lumped load at
   fs_hot), where KLU gave a clean curve. The break capacitors are now 1 mF, which is still a
   short at 0.1 Hz, and the margins are unchanged to the printed digits.

Trimmed offset drifts away from the test condition
   The DAC's unit current is a copy of the 10 uA reference, while the pair's gm follows the
   mobility, so one step moves with temperature and process (2.41 mV at tt, 2.04 mV at ss_cold,
   3.12 mV at ff_hot). The trim cancels a sample's offset at 5.0 V and 27 C, and the further its
   code sits from 16, the more the step's change shows at the other corners. In a run made while
   designing, tt seeds 9, 4 and 17 were drawn with each corner's mismatch models, trimmed at
   5.0 V and 27 C with that corner's process, and read in track at the corner itself (schematic
   buffer, extracted core, 2026-12-24). Seed 9, trimmed to code 3 to 5, reads −5.0 mV at ff_hot,
   +5.0 mV at ss_cold, −3.6 mV at sf_hot and −4.7 mV at fs_hot at 1.65 V, against under 1 mV at
   test. Seed 17 (code 20) reads +3.5 and −2.2 mV at ff_hot and ss_cold, and seed 4 (codes 14
   and 15) stays within 2.2 mV. That is about 0.4 mV a code, and 5 mV for a sample near 3σ,
   still under one 8-bit grey step (7.8 mV) but not under the ±2.6 mV that the tt row holds. A
   unit current that follows the pair's gm, such as a constant-gm reference for the DAC alone,
   would take out most of it. It is not built, and the mismatch rows stay at tt, as planned.
   This was the first cut; the auxiliary pair below replaced it.

Offset across the video range
   At code 16 no mismatch sample at tt moves by more than 0.17 mV from its 1.65 V offset at 0.8
   or 2.8 V on the buffer alone (offset bench at three levels, 20 samples, 2026-12-24), and by
   more than 0.24 mV in the column read in track (``runs/offset_samples.csv``). After trim no
   sample moves by more than 0.31 mV, so a trim set at 1.65 V holds over the range. At the end codes the offset moves by up to 0.29 mV between 0.8 and
   2.8 V without mismatch. The pair's gm falls by about 0.8 % at 2.8 V, where XMT has only
   0.66 V across it, and the DAC's fixed current then counts for slightly more. A longer XMT
   would mend it but adds to the pair's kick, so it was left.

Trim that follows the pair's gm
   The current DAC's step was I_unit/g_m1, with I_unit a copy of the reference, so a trim set at
   27 C missed at −20 and 85 C (the review's runs: +4.64 and −4.92 mV on tt sample 9). The trim
   is now an auxiliary pair on x and the mirror node, with its gates across a ladder of equal
   res_high_po rungs: XAA on tapmid, halfway between taps 15 and 16, and XAB on the tap that the
   code picks through a binary tree of NMOS switches. The referred step is
   V_rung · g_m,aux/g_m1. Each side of the auxiliary pair is four of the pair's own 3/1 um fingers
   in series, a quarter of the pair's W/L at a quarter of its tail current, so g_m,aux/g_m1 is a
   ratio of like devices at one density and the mobility cancels in it. (Since the layout, the
   pair is drawn in 1.5/1 um halves and the auxiliary pair in the same finger, two strings of four
   a side; see Output buffer layout.) V_rung is vref/131, and
   vref is an NMOS diode at the density where its V_GS does not move with temperature, so the
   rungs' own temperature coefficient cancels too and no current needs to follow the resistor.
   The main tail (eight units), the auxiliary tail (two) and their diode (four) are one 32/4 um
   PMOS unit, and the diode's current is a copy of vbn by vbn's own 4/2 um device, so the units'
   gate comes from a diode of the same unit devices.

   On the buffer alone without mismatch the span from code 0 to code 31 moves by at most 1.03 %
   from its value at 27 C and 5.0 V at each corner's own conditions (fs_hot), 1.52 % at −20 and
   85 C (sf_hot, −20 C) and −1.13 % at 4.5 and 5.5 V (ff_hot, 4.5 V), against ±2.5 % (``signoff
   sim signoff/thrensa.toml span --corner tt,ss_cold,ff_hot,sf_hot,fs_hot``, schematic buffer,
   2026-12-24; the temperature and supply rows are specified at tt, and this run also took them
   at the other corners). The steps run from 2.18 mV (sf_hot) to 2.47 mV (fs_hot) and each has
   one sign at every corner; code 0 reads −34.40 to −37.55 mV and code 31 +34.32 to +38.10 mV
   (``make buffer-codes``, ``runs/buffer_codes.csv``). The phase margin at codes 0 and 31 is
   70.3° at worst (ff_hot), and 67.5° at code 16 (loop bench, same command form at the five
   corners). At 4.5 V, −20 C and a 2.8 V input each tail unit has 0.237 V across it against a
   V_dsat of 0.117 V, and carries 2.67 uA against 2.77 uA at 1.65 V (an operating point of the
   span deck at tt, schematic buffer).

   Over the 20 samples of tt, trimmed at 27 C and 5.0 V, the trimmed offset reads −1.019 to
   +1.147 mV at −20, 27 and 85 C at 0.8, 1.65 and 2.8 V, against ±2.6 mV (``signoff sim
   signoff/thrensa.toml offset_trim --corner tt --samples 20 --at temp=-20,27,85``, extracted
   core, schematic buffer, 2026-12-24). The codes chosen run from 9 to 24.

The worst write with the auxiliary trim
   The worst write of ``make sweep`` (run of 2026-12-24 with the 1 ns step, extracted core,
   schematic buffer) is the minus write to 0.8 V at tt with the bus left at the target (switch
   code 7, offset code 15, RPV 99.551 %; 99.555 % with the bus at the far end). Rerun from its own deck with the hold
   node, SMP, SMPB, line and video saved, SMP is above 50 % from 2.701 to 2.773 us and SMPB
   crosses with it. The hold node is at 800.0 mV from 2.74 us and at 798.45 mV 1 ns after
   turn-off. The bus stays at 0.8 V, so nothing couples after that. The hold node falls to
   797.42 mV by 4 us while the buffer slews down, the input pair's kick. The line falls from
   2.80 V, undershoots to 793.88 mV at 3.28 us, is within 0.5 mV of its final level from 3.44 us
   on, and reads 796.41 mV at the end of the line, 1.09 mV below the hold node. That is the
   buffer's offset at code 15 without mismatch, half a step, since the codes' centre sits between
   codes 15 and 16. With the current DAC the trim left −0.04 mV there, as the nominal part sat
   at the DAC's centre; a part with mismatch is left anywhere within half a step either way.

A 20-sample sigma understated the buffer's offset
   The offset bench gave σ 9.39 mV over the 20 samples of tt for the current-DAC buffer, and the
   trim's range of about ±36 mV seemed to cover 3.5σ. Over 60 samples (``signoff sim
   signoff/thrensa.toml offset --corner tt --samples 60 --seed 7``, schematic buffer,
   2026-12-24) the same buffer gives 12.36 mV. A 20-sample σ has a standard error of about 16 %,
   and the first twenty seeds fell low. The range is now checked against the 60-sample figure.

The mirror set a third of the offset
   The first cut of the auxiliary pair kept a 12/2 um mirror, and its σ was 11.47 mV over the
   60 samples of seed 7, so 3.5σ was 40 mV against a range of −34.1 to +31.8 mV at ff_hot. With
   the mirror at 48/8 um (the same W/L) and nothing else changed the same samples give 9.53 mV,
   so the 12/2 mirror gave about 6.6 mV of the σ. The mirror carries the auxiliary tail too, and
   its g_m is 2.5 times the pair's (121 against 49 uS, g_m/I_D 8.4 against 4.6 /V, operating
   point of the span deck at tt), so its threshold mismatch counts 2.5 times at the input. At one
   W/L and current its g_m stays put while that mismatch falls as 1/√(WL), so 48/8 um cuts its
   share four times. A 15/20 um auxiliary pair in place of 6/8 um, with the 12/2 mirror, gave 11.44 mV, so
   the auxiliary pair adds little. The mirror is now 48/8 um, and the buffer's σ is 9.66 mV
   over those 60 samples, 3.5σ = 33.8 mV.

Trim range one step short above the centre
   With XAA on tap 16, code 0 sat 16 steps below the centre and code 31 only 15 above it, so
   the positive side stopped at +33.2 mV at sf_hot against 33.8 mV. The rung from tap 15 to tap
   16 is now two halves, each of two rungs in parallel, and XAA sits where they meet: 15.5 steps
   each way, made of like rungs. Without mismatch the offset at code 16 is then half a step,
   +1.0 to +1.5 mV, and the trim picks code 15 or 16. The margin is nil: the buffer alone gives
   σ 10.63 mV over seeds 1 to 20 in the sign-off run of CI at commit 249baa2, and pooled with the
   column's 9.39 mV over its own draw of those seeds and the 60 samples of seed 7, σ is 9.81 mV
   and 3.5σ 34.3 mV, against ±34.3 mV at sf_hot. A wider range would need a larger largest step
   or a vref that does not follow the process.

The step follows vref over process
   vref is 1.278 V at sf_hot and 1.407 V at fs_hot, at 27 C and 5.0 V, while the current of its
   16/4 um source stays within 9.99 to 10.19 uA: the spread is the NMOS threshold's. The step
   follows it (2.18 to 2.47 mV), which the span rows allow, since each corner is compared with
   its own process at 27 C and 5.0 V. 131 rungs put the largest step under 2.5 mV, and the range
   at the smallest corner then just covers 3.5σ (±34.3 mV against 33.8 mV). A vref that did not
   follow the process would widen the margin; none was built.

Auxiliary device length moved the span with temperature
   The first auxiliary pair was one 6/8 um device a side, at the pair's density but eight times
   its length. Its span moved up to 2.42 % at sf_hot and −20 C, near the ±2.5 % limit, since a
   long device and the 3/1 um pair do not move alike. Four 3/1 um fingers in series a side
   (the pair's own finger) move at most 1.52 % (span bench at the five corners, runs of
   2026-12-24, schematic buffer).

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
   L = 1 um. The edges bench had timed only g3, at code 8, while the trimmed part sits at code
   4 or 5 with g0 and g2 enabled. It now runs a second, separate sampling path at code 7 in the
   same deck and times g0, g1 and g2 against that path's SMPB. Every enabled finger switches
   within −22 to +56 ps of SMPB over the five corners, with g2 the latest (+56 ps at fs_hot) and
   g0 the earliest (−22 ps at ff_hot), and within −19 to +44 ps over 20 mismatch samples at tt
   (extracted core, ``signoff sim`` of the edges bench, 2026-12-24). The row ``finger_skew``
   holds every finger within ±150 ps at every corner.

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
   ε_f = 0.30 and (1+ε_f)·t_f = 0.39 ns against the 1.7 ns aimed at (sign-off run of CI of the
   first 2026-12-24 landing). The core alone, driven by the sampling buffer (bench
   ``core_edges``), gives 0.30 to 0.40 ns in the core's own sign-off (sign-off run of CI at
   commit cc91102).

Core-alone bench started from a floating hold node
   The core_edges bench had no load on the hold node, so its operating point left the node
   floating at about 4.2 V, and any hold-node figure read from it started with the switch
   charging the node down from there. The bench now loads the hold node with the output buffer,
   its bias cell and the line ladder, and starts the node at 1.65 V. Its SMP fall and skew are
   unchanged to five digits. Rerun at fs_hot with the hold node saved (code 8, video at
   1.65 V, 2026-12-24), SMP first rises 0.26 V above the supply as its input edge couples
   through, then falls from 90 % to 10 % between 101.94 and 102.34 ns, and SMPB crosses 50 %
   at the same instant. The hold node dips by 1.69 mV while the NMOS still conducts, then steps
   to +1.67 mV as the PMOS devices turn off, and stays within 15 uV of +1.68 mV from 103 ns on.

Core layout: the shielded switch row
------------------------------------

The video bus moves to the next column's level right after the switch opens, and in the first
drawing Magic extracted 1.44 fF from hold to video against the 0.1 fF that the error budget
allows. The switch row now keeps a vss conductor between the two nets wherever they meet:

- Over the diffusion every source and drain contact is strapped on li alone. A hold contact
  climbs to met1 0.3 um above the diffusion and a video contact 0.3 um below it, so no met1 of
  one net faces the other across a gate.
- A li strip on vss lies over every gate, between the facing contacts, and a met1 vss line runs
  across the middle of the row, through an mcon on each strip, to the NMOS substrate ring.
- A met2 vss plate covers the video side of the row, from the video bus up to that line.

The devices, their sizes and the placement of the units are unchanged. The n-well ring and the
NMOS ring were moved up to leave li spacing from the lifted hold contacts, and the core's area
is still 1306 um². The figures below are from the extracted core, ``make layout`` and
``signoff extract signoff/core.toml core`` of 2026-12-24 (capacitance only). The table in the
section above is of the first drawing.

.. list-table:: Extracted coupling to the hold net
   :header-rows: 1

   * - Net
     - first drawing, fF
     - shielded row, fF
   * - video
     - 1.44
     - 0.016
   * - g0 / g1 / g2 / g3
     - 0.029 / 0.056 / 0.119 / 0.229
     - 0.0097 / 0.0188 / 0.0444 / 0.0794
   * - SMP / SMPB
     - 0.084 / 0.035
     - 0.027 / 0.013
   * - vdd / vss
     - 1.53 / 7.43
     - 1.65 / 9.71

Where the 1.44 fF sat
   We cut the met1 straps of the first drawing between the row and its two buses in a copy of
   the GDS and extracted the pieces apart with Magic. Neighbouring hold and video contacts gave
   0.95 fF, that is 0.042 fF across each unit's gate and 0.15 fF across the wider NMOS. The hold
   bus with its via stack and the MIM plate gave 0.25 fF to the video bus, the hold contacts
   0.14 fF to the video bus and the video contacts 0.09 fF to the hold bus. The kit's extraction
   rules take sidewall and fringe coupling out to 8 um, so a bus 2.5 um away across the row
   still counts when nothing lies between.

Attempt 1, contacts on li alone
   With the met1 straps lifted out of the diffusion, the coupling fell to 0.81 fF. The pairs
   across the gates gave 0.017 fF a unit, 0.37 fF in all. The buses kept their 0.25 fF, and the
   contacts gave 0.19 fF to the far bus.

Attempt 2, vss li over the gates and a met1 vss line
   The li strips took the pairs across the gates to nearly zero, and the met1 line cut the
   coupling from bus to bus, which left 0.041 fF. Extracting again with the MIM plate
   disconnected showed that 0.025 fF of it was the fringe of the MIM plate onto the video side
   of the row.

Attempt 3, a met2 vss plate
   A plate over the whole row gave 0.015 fF but added 2.2 fF from hold to vss, because it lies
   over the hold straps. Over the video side alone it gives 0.016 fF and adds 0.17 fF. The rest
   is spread along the row, with about 0.005 fF across the NMOS gate. The hold node's wiring
   capacitance went from 10.95 to 11.57 fF in all, and the feedthrough bench's charge probe
   reads 1.0159 pF before and 1.0166 pF after at tt. No layout failure was met, and the kit's
   KLayout deck, Magic's rules and LVS passed on the first drawing of the shielded row.

Finger and sampling lines
   The finger lines now couple 0.009 to 0.011 fF to the hold net for each unit they drive (about
   0.03 fF before), so the four weights still scale alike. Most of it is each gate's poly beside
   its own hold contact. The same holds for SMP and SMPB. Of SMP's 0.027 fF, 0.025 fF is the NMOS
   gate, and of SMPB's 0.013 fF, 0.010 fF is the base PMOS gate, 0.016 and 0.017 fF per um of
   width. This acts like the devices' own overlap capacitance, which the width relation and the
   trim take up. The SMP and SMPB lines alone couple 0.0022 and 0.0026 fF, equal as a pair.

Feedthrough testbench
   The bench ``feedthrough`` samples 0.8 V with one strobe through the sampling path, with the
   output buffer and line on the hold node, and then steps the video bus to 2.8 V at 3 us and
   back at 4 us through the 1 kohm source, with 1 ns edges. The hold node is read 5 ns before and
   5 ns after each edge, and the droop over those 11 ns, taken from the 100 ns ahead of the
   edge, is subtracted. The droop is 0.065 mV/us at tt, so the correction is 0.7 uV. A 2 fC
   charge probe at 4.5 us gives the hold node's capacitance, from which the coupling is taken.
   Figures are from ``signoff sim signoff/thrensa.toml feedthrough --corner CORNER`` on the
   extracted core (2026-12-24). The first drawing's row is from the same bench with the
   previous ``layout/core.py``.

   .. list-table::
      :header-rows: 1

      * - Drawing and corner
        - Rise, mV
        - Fall, mV
        - Coupling, fF
        - Hold node, pF
      * - first drawing, tt
        - +2.829
        - −2.830
        - 1.437
        - 1.0159
      * - shielded row, tt
        - +0.0315
        - −0.0315
        - 0.0160
        - 1.0166
      * - shielded row, ff_hot
        - +0.0356
        - −0.0356
        - 0.0160
        - 0.8991

Trim and edges on the shielded row
   With the feedthrough gone, the trim at tt chooses code 7 (code 4 before), the pedestal at
   code 8 under test conditions is +0.35 mV (+2.6 mV before) and −0.23 mV after trim. The trim
   steps are 0.564 to 0.642 mV at tt and 0.646 to 0.809 mV at ff_hot, all positive (0.65 to
   0.75 and 0.74 to 0.93 mV before), since the units couple less to the hold net. At tt the
   edges bench gives an SMP skew of −11.0 ps, an SMP fall of 0.305 ns and finger skews from
   −14.2 to +41.9 ps, and the skew stays within −14.6 to −8.2 ps over the 20 mismatch samples.
   These are from ``signoff sim signoff/thrensa.toml BENCH --corner CORNER`` on the extracted
   core (2026-12-24). The core's own sign-off (``signoff run signoff/core.toml``, SIGNOFF PASS)
   gives an SMP fall of 0.304 to 0.402 ns over the corners in ``core_edges``.

The worst write at ff_hot without the feedthrough
   The write bench at ff_hot, with the next level at the far end, gives RPV from 99.605 % (minus
   write at 0.8 V) to 100.253 % (plus write at 2.8 V), code 7, against a worst of 99.73 % on the
   first drawing. The video's move to 2.8 V no longer offsets the injection in that direction,
   and with 0.036 mV for 2 V of feedthrough the next level now moves RPV by less than
   0.005 points (``signoff sim signoff/thrensa.toml write --corner ff_hot``, extracted core,
   2026-12-24).

The next pixel on the video bus
   Every write case now runs twice, with the bus at the far end of the range after the target's
   interval and with the bus left at the target, which is a horizontal edge in the picture.
   Before, the far end alone was written, and in the worst direction its move offset the
   injection. On the first drawing, at tt and code 4, the minus write at 0.8 V read 99.833 %
   with the far end and 99.478 % with the target (``signoff sim signoff/thrensa.toml write
   --corner tt``, extracted core, 2026-12-24), which misses the ±0.5 % stretch row. On the
   shielded row at ff_hot, code 7, the same write reads 99.605 % and 99.601 %, and no write
   moves by more than 0.005 points between the two next levels (same command at ff_hot). The
   write record names the next level of each write, and the model writes both. With the
   auxiliary-pair trim, ``make sweep`` (run of 2026-12-25) gives 99.551 to 100.308 % over the
   five corners and both next levels, and no write moves by more than 0.0045 points between
   them.

Planted layout faults
   Both patches apply to the new script unchanged, since the gate table they edit did not move.
   ``unit_on_wrong_finger`` is still refused by LVS. ``nmos_gate_on_smpb``, applied to a copy of
   the project and run with ``signoff sim signoff/thrensa.toml trim --corner tt``, gives a
   pedestal of 1150 mV, since the hold node follows the video's 1.15 V move after the interval.

Output buffer layout
--------------------

The output buffer is drawn by ``layout/output_buffer.py`` (``make layout``) as one flat cell of
141.5 by 130.4 um (18461 um², figure ``output_buffer.area_um2`` of the buffer's sign-off). Every
size is read from ``cells/output_buffer.spice``, and the ladder's structure from
``cells/output_buffer_trim.py``. The block is placed in four parts:

- The offset trim at the bottom: the 134 ladder resistors in one row at a 1.0 um pitch with a
  dummy at each end, folded once so that taps 0 to 31 and tapmid lie near the middle of the
  row. The first level of the selector sits over the taps, one strap a tap, and the five bit
  inverters sit at the left end of the selector rows.
- The input stage above it: the mirror row in a substrate ring, and the cross-quad with the
  auxiliary row beside it in one n-well.
- The tail rows above the input stage: two mirrored rows of seven 32/4 units, each two 16/4
  fingers, in the order main, diode, main, auxiliary, main, diode, main, so that the three kinds
  share one centroid. XRP sits at one end of the upper row, and XTN and XRN in a ring of their
  own.
- The second stage on the right: the four MIM plates in a 2 x 2 array with one met3 bottom
  sheet on out, XMD as eight 10/2 fingers with XRZ under its gate bar, and XML as eight 20/4
  fingers in an n-well.

vdd and vss run as two met4 spines from the trim up to the second stage, with via stacks onto
each part's straps. The ports are labelled in the top cell: inp on met1 and inn on met3 at the
left edge, vbn and vbp on met2 at the tail rows' left edge, offset0 to offset4 on met2 at the
bottom edge, out on the second stage's met2 strap, and vdd and vss on the spines.

.. image:: figures/output_buffer.png

Input stage
   The pair is a cross-quad of 1.5/1 um halves, A (inn) and B (inp) on the diagonals, with a
   dummy at both ends of each row and a third between A and B. The gates meet in a channel
   between the two rows. inp runs down the middle of the channel and out to the left edge on
   met1, with a vss line on li and met1 on each side of it and a met2 vss strip over its exit,
   and inn takes the gate pads beyond the vss lines. Every inner source and drain column is
   1 or 2 um long and contacted once, at its end away from the channel, so no contact metal
   runs beside an inp gate. The drains leave the quad away from the channel, the upper row's
   through a corridor of met2 lines beside the quad. The auxiliary pair is one row of four
   strings in ABBA order (tapmid, select, select, tapmid), each four gates on one diffusion
   with no contact between them, joined by a poly bar per string. The mirror is interdigitated
   as M XX MM XX M in 12/8 um fingers, each group a diffusion of its own so that XMX's fingers
   take XMX's own width, with a dummy on vss at each end.

.. list-table:: Extracted coupling to inp (``signoff extract signoff/output_buffer.toml output_buffer``, 2026-12-25, capacitance only)
   :header-rows: 1

   * - Net
     - fF
   * - inn (the line in the column)
     - 0.053
   * - x
     - 0.042
   * - out
     - none extracted
   * - video
     - not in this layout
   * - inp to the line, out, x and video in all
     - 0.094, against 0.1
   * - tail / mirror
     - 0.034 / 0.022
   * - vdd / vss (shields, wells and dummies)
     - 1.07 / 2.32

The wire from the core's hold port to the buffer's inp is in neither layout, so
``cells/column.spice`` keeps an estimate for it, 4 fF to vss (20 um of met2 at 0.2 fF/um).

Halves of the pair in the schematic
   A cross-quad needs each side of the pair as two halves. The kit bins the g5v0d10v5 PMOS by
   width, and a 1.5/1 device falls in another bin than a 3/1 one: at one bias two 1.5/1 devices
   in parallel carry 7 % more current than one 3/1 device. The schematic therefore holds the
   halves as drawn (XMA0, XMA1, XMB0, XMB1), and the auxiliary pair is built of the same
   1.5/1 finger, two strings of four a side, so that the pair and the auxiliary pair stay like
   devices. Over 40 mismatch samples of tt on the schematic (a run made while designing) the
   buffer's offset σ was 10.0 mV with one 3/1 device a side, 9.0 mV with the pair in halves and
   9.4 mV with both pairs in halves. The trim span moved from −0.79 % to −0.80 % at −20 C on tt
   and stayed within 1.29 % at sf_hot and fs_hot.

Dummies and LVS
   netgen drops a dummy only when every terminal is on one net. The mirror row's first dummies,
   with source and drain on the mirror node and the gate on vss, stayed in the layout and broke
   the match. The mirror's dummies are now diffusions of their own with every terminal on vss,
   and the dummies of the quad and the auxiliary row (source and drain on their neighbour's
   drain, gate on vdd) are listed in the schematic, as the core lists its dummy units.

First DRC runs
   The mirror's groups as diffusions of their own left 0.15 um between their nsdm boxes against
   0.38 um, so one nsdm box now covers the row. A tap strip drawn over a guard ring for its
   supply met1 doubled the ring's licon array (licon.2); the supply straps are mcon and met1
   over the ring's li instead. In the tail rows XRP's diffusion sat 0.6 um from the row's,
   which left 0.35 um between their psdm (psdm.1), so the gap is 0.65 um. Two stacked 16 um
   tail rows left p-diffusion more than 15 um from an n-tap (Magic's LU.3), so an n-tap strip on
   vdd runs between the rows' gate bridges. The selector's n-well ring was 0.73 um from its
   substrate ring against Magic's 0.76 um for MV diffusion, so the rings are 0.8 um apart.

inp coupling in the first drawing
   The first drawing of the quad extracted 0.49 fF from inp to inn, x and tail (0.26, 0.23 and
   0.22 fF). Most of it was the fringe of the contact straps beside the inp gates and of the inp
   strap over the lower row's diffusion. Widening the inner columns to 1 um and contacting them
   once at their far end, running inp down the channel's middle with vss lines on both sides,
   and putting a dummy between A and B brought inp to inn and x to 0.13 fF. A met2 vss strip over
   inp's exit, a channel pitch of 0.8 um and 2 um drain columns brought it to 0.094 fF.

select shorted to x
   select first came down from the middle of its poly bar on met2, straight over the mirror row,
   and met the stub that takes an XMX drain up to the x bus. select now comes down at the gate of
   its bar farthest from every x drain below it.

MIM plate spacing
   The x line to the second stage and the vref line from the trim ran on met3 within 1.2 um of
   the MIM's bottom plate (KLayout capm.2b, and Magic's 1.34 um capm.11). vref now leaves the
   trim on met2 under the second stage, and x changes to met2 1.8 um before the plate.

The half-width mirror fault against the layout
   The fault ``mirror_output_half_width`` halves XMX in the schematic, and the layout follows it
   with 6 um fingers. The first cut took every drain stub of the mirror row up from the top of
   the widest finger, which left XMX's drains unconnected in the patched layout. Each column's
   stub now starts from its own finger's top, and the patched layout matches the patched
   schematic.

Worst write on the two extracted blocks
   The lowest write of ``runs/write.csv`` (``make sweep``, run of 2026-12-25, extracted core and
   output buffer, no mismatch) is the minus write to 0.8 V at tt with the bus left at the target,
   at codes 7 and 15, 99.538 %. It was rerun from its own deck with the waveforms saved
   (``make plots``, ``doc/figures/worst_write.png``). The hold node follows the video to within
   0.4 mV 19 ns after the strobe. SMP falls at 72.6 ns, and the hold node steps by −1.54 mV, the
   pedestal at 0.8 V that a trim at 1.65 V leaves. It then moves another −1.2 mV over the next
   400 ns, while the line is still coming down. This is the inp device taking charge from the
   isolated node as the pair comes out of its slew, the feeding-direction term that the model
   carries. The driven end falls at about 5.6 V/us, comes within 5 mV of the target at 467 ns,
   undershoots to −6.4 mV at 571 ns and stays within 1 mV of its final level from 689 ns. It
   settles at −3.69 mV, 1.08 mV below the hold node, which is the half step that the offset trim
   leaves at tt on a part without mismatch (−1.11 mV in track after the trim). The bus stays at
   the target, so no feedthrough enters this write.
   These times were read on the two-line write of that record. The records and the figure were
   remade on the one-line write of the settled start (see Sign-off run time), where this case
   reads 99.5385 % again.

.. image:: figures/worst_write.png

Column model
------------

What the hold node carries at tt
   The model bench's hold runs split the hold node's error at tt, code 4 (extracted core,
   ``signoff sim signoff/thrensa.toml model --corner tt``, 2026-12-24). With nothing to slew, the
   switch leaves −3.19 mV at 0.8 V, −1.93 mV at 1.65 V and +0.95 mV at 2.8 V, 5 ns after SMP
   falls. The video's move to the far end then adds 1.42 mV per volt through the 1.44 fF of the
   first drawing's straps (0.0147 mV per volt through the shielded row, sign-off run of CI at
   commit 249baa2), and the buffer's input pair adds +2.46 mV after a 2 V plus step and −0.98 mV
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
   column draws 0.75 mW at tt against the 1.2 mW limit (schematic, sign-off run of CI,
   2026-12-24).

Noise
-----

Line noise is an estimate
   ngspice has no periodic noise analysis and its devices are silent in a transient, so the
   column's noise comes from ``.noise`` of the output buffer with its bias cell, in unity gain
   into the line ladder (bench ``noise``), plus the kT/C of the hold capacitor sampled at
   turn-off and carried to the line at unity gain. The buffer's noise is read at the line's far
   end from 1 Hz to 1 GHz, and the top decade holds under 0.01 % of the power. At the near end
   the integral does not converge, because the output stage's noise runs on above 1 GHz into the
   small capacitance ahead of the first lumped section. At tt the buffer gives 124.2 uV rms and
   kT/C 64.4 uV, 139.9 uV in all, and at ss_cold 117.1, 55.8 and 129.7 uV (sign-off run of CI,
   2026-12-24, schematic buffer, current-DAC trim). The flicker noise of the mirror and the input
   pair dominates. With the auxiliary-pair trim and the 48/8 mirror the buffer gives 111.8 uV and
   129.0 uV in all at tt, and 100.9 and 115.3 uV at ss_cold (sign-off run of CI at commit
   249baa2).
   Before the offset trim was added, with the 8/2 mirror, XMX and XMM gave about 74 uV each and
   the pair about 45 uV each, 144.8 uV in all at tt. The nulling resistor gives 15.9 uV, so the
   kit's poly resistor does make noise, and the bench stops if it reads none. The bench selects the
   Sparse 1.3 solver, since KLU breaks ``.noise``, and no device's contribution is negative.

Double sampling
---------------

Second ramp MIM sized by hand first
   The first double mode switched a second ramp MIM in beside the first. Its first cut, 19.9 um
   square, put SMP's 50 % fall at 138.0 ns at ff_hot and −20 C and the fall end at 190.7 ns at
   ss_cold (``signoff sim`` of ``edges_double`` while designing, 2026-12-25). A second trial at
   19.65 um and a scaling for equal margins gave 19.75 um, and the sign-off run of CI at commit
   4f47545 read 136.9 ns and 189.1 ns, 6.9 ns inside 130 and 196 ns at both ends. The MIM has
   since gone (next note).

The doubled delay lost its window at 9 uA
   With the second MIM the mode's pulse was a current-starved delay about 2.25 times as long as
   t_w, and its spread over the corners already filled most of the 130 to 196 ns window. A
   starved delay goes as 1/I_bias. With the bias reference 10 % low at ss_cold the pulse ran
   past the bus's move at 2T, the strobe's own fall ended it at 200.9 ns, and the three-column
   bench read a pedestal of 164.6 mV and RPV from 90.4 to 137 % (a review run of the landed
   column on the extracted core and buffer). At 9.5 uA it still held, and single mode held at
   9 uA.

   We now state the reference as 10 uA ±10 % and time the end of the double-mode pulse from the
   strobe's fall, so only the single-mode delay lies past the column's interval. The strobe is
   one interval wide in both modes. In double mode an unstarved NMOS pair holds the ramp at vss
   while the strobe is high, the ramp runs from the strobe's fall, and the one-shot gate is the
   majority of clkd, armed and double, which is clkd OR armed in the mode. The reset raises armed
   about 12 ns into the strobe at tt, long before its fall, so SMP has no gap. Designing with
   ``signoff sim`` of ``edges_double`` on the extracted core, the fall end at ss_cold with 9 uA
   came to 193.7 ns and the 50 % fall at ff_hot with 11 uA to 158.8 ns.

   The fall end is about 2 ns later than T plus the single-mode fall end (174.3 against 172.3 ns
   at tt). A 2/0.5 um reset pair with its switched device on the ramp side added 0.5 ns of it,
   since that device's channel charge lands on the ramp as it starts, so the pair is now
   0.84/0.5 um with the switched device on the vss side. Of the rest, the ramp starts one gate
   later from the strobe's fall than from its rise, and the remainder was not traced further.

Equation 2 counted the spread twice
   The first double-mode search applied (1 + ε_w), with the single mode's ε_w = 0.25, to each
   corner's own t_w. That counts the corner spread twice, and ``make search-double`` exited with
   an error on a window that held. The paper writes equation 2 on nominal edges, each ε the
   spread of its own edge. The search now takes t_r, t_w and t_f at tt with 10 uA and measures
   each ε over the five corners and seven crossings at 9, 10 and 11 uA. It finds ε_r = 0.304
   (ss_hot at 9 uA), ε_w = 0.112 (ss_cold at 9 uA) and ε_f = 0.343 (ss_hot), with ε_T the
   budget's 0.02 since the testbench's T has no spread. The left side is 194.6 ns against
   2T(1 − ε_T) = 196 ns (``runs/search_double.csv``, ``make search-double``, run of
   2026-12-25). Note that t_r is read from the strobe's 50 % point, so it carries the strobe to
   SMP delay, which is most of ε_r.

Pulse mismatch at the long end
   The rows hold mismatch at tt alone. A ``signoff sim`` of ``edges`` at ss_cold with 9 uA,
   made while designing with the bench's 20 fixed-seed mismatch samples, gave t_w a σ of
   3.78 ns, and one sample ended its fall at 98.68 ns, past the 98 ns of ``sample_end``.

   That is more than the project's own 2 ns margin used up. In single mode the one-shot is the
   strobe AND armed, so a column whose delay outlasts the 100 ns strobe has its pulse ended by
   the strobe's fall, after the next pixel has reached the bus. Its switch still conducts as the
   bus moves, and its RPV falls outside 100 ± 1 %. A later run of the whole column at that
   corner (core and buffer extracted, both codes trimmed at test as the datasheet's Production
   trim section describes and then held, 20 fixed-seed mismatch samples) found such a column: its
   plus write to 2.8 V with the next pixel at 0.8 V fell outside the band and its 0.8 V writes
   stayed inside. That run is not in the project's records, so none of its figures is given
   here. The datasheet first said only that such a column could end its pulse past 98 ns; its
   Limitations and Bias reference sections now say that the column writes the wrong level.

   In double mode the pulse runs one delay from the strobe's fall and nothing cuts it short, so
   a column two σ long at that corner would end near 201 ns, past the 200 ns at which the next
   pixel arrives. No run holds that case. The specification holds RPV without mismatch, so none
   of its rows is missed. The delay's devices did not change in the re-timing. The pulse is to be
   set against its mismatch spread when the delay, sampling buffer and switch are sized together.

Three columns cost four times one
   A three-column write solves 4938 equations against 1645 for one column, and every column's
   strobe, turn-off, strobe fall and re-arm forces short steps on all three, so a write took
   about 27 s of analysis against 7 s. The first bench took b = a at both ends of the range for
   every target and ran 30 writes a corner, 11 minutes for the five corners on a loaded machine.
   b = a at the near end read 0.10 to 0.16 points nearer 100 % at tt than at the far end, so
   the bench keeps the far end and runs 20 writes a corner. Its deck steps at most 5 ns, which
   moved two writes at tt by under 1 uV against 2 ns.

Double-mode pedestal is not the single-mode one
   The next column's switch is still on the bus when the middle column opens, which is the one
   difference at turn-off between the modes, and the pedestal at 1.65 V reads −0.163 mV against
   −0.229 mV in single mode at tt (sign-off run of CI at commit 4f47545). It stays inside ±2 mV at every corner, so the single-mode code is kept, and the
   model keeps the single-mode tables, which still agree within 0.013 points.

The worst double-mode write at 9 uA
   At ss_cold with the bias reference at 9 uA the write farthest from 100 % is 2.8 V after
   a = b = 0.8 V, with the bus left at the target, at 100.266 % (three-column bench, ``signoff
   sim`` of ``double`` on the extracted core and buffer while designing; the deck was rerun with
   the strobes, SMP, SMPB, the bus, both hold nodes and the line saved).

   - SMP rises 0.96 ns after the strobe's 50 % point and falls 194.3 ns after it, 5.7 ns before
     the bus could move again. SMPB crosses SMP 20 ps later. Around turn-off SMP peaks at
     4.73 V, 0.23 V over the supply, and SMPB dips to −0.12 V.
   - The bus steps from 0.8 to 2.8 V at T. Both hold nodes are at 2.7973 V 30 ns later and at
     2.80001 V just before turn-off, so nothing of the residual is left.
   - At turn-off the hold node steps +4.0 mV, the pedestal at 2.8 V. It then rises another
     2.1 mV while the buffer slews up, which is the input pair's kick, and ends at 2.80621 V.
   - The line slews at about 4 V/us, overshoots to 3.029 V at the buffer (3.016 V at the far
     end) 750 ns after the strobe, and is within 1 mV of its final value 0.91 us after
     turn-off. It reads 2.80744 V at the end of the line, 1.23 mV over the hold node, which is
     the offset trim's residual.

Sign-off run time
-----------------

CI over 25 minutes after the next-level writes
   Writing every case with both next levels doubled the write, mismatch-RPV and model benches,
   and the trimmed-offset rows at −20 and 85 C added 40 trimmed samples. The sign-off run of CI
   at commit 0f3ff84 took 1674 s on 8 cores, over the 25 minutes allowed: 1226 s of rows, all 8
   cores busy, and 402 s of planted faults, where the mirror fault reruns the model bench at the
   five corners. The column transients now step at most 2 ns instead of 1 ns. Rerun at 2 ns, the
   CI run's twenty writes at tt, ff_hot and fs_hot moved by at most 10 uV (0.0004 points at
   2.8 V), its pedestal reads by 1 uV and the model bench's hold runs at tt by 11 uV, and a write
   took about 60 % of the time. The next run of CI, at commit 249baa2, took 1022 s (787 s of
   rows, 181 s of faults).

The extracted buffer in every transient
   With the output buffer drawn, its extraction (969 wiring capacitors, 1.19 pF in all, figure
   ``output_buffer.wiring_fF``) stands in for its schematic in every column and buffer bench. The
   sign-off run of CI at commit 205707c took 1624 s on 8 cores, against the 30 minutes allowed:
   1263 s of the column's rows, 277 s of its planted faults, and under a minute for the core's
   and the buffer's own configurations together.

Double mode on three columns over the 30 minutes
   The three-column bench alone would have added about a third to the CPU of a sign-off run.
   Two changes made room. The column runs now start from an operating point that already holds
   the state before their first event: a write holds its start level on the hold node (.ic,
   SMP low) and simulates only the target's line, and trim and offset runs leave track 0.1 us
   after the start. Against the two-line runs, on the extracted blocks at the five corners, the
   trim codes, pedestals and offsets are unchanged to 1 uV and the twenty writes move by at
   most 0.00083 points (ff_hot), which is the pedestal that the first line left on the hold node.
   The trim, write and offset-trim benches take 56, 44 and 53 % less CPU. The edges decks step at
   most 5 ns instead of 1 ns, which moved the skews at tt by under 0.2 ps and t_w by 15 ps, in a
   third of the time. The sign-off run of CI at commit 4f47545 took 1344 s on 8 cores: 1054 s of
   the column's rows, with the three-column bench the longest at 586 s a corner, and 236 s of
   planted faults.

Bias-end rows over the 30 minutes
   The first sign-off run of CI with the bias-end rows (commit 3e2935f) took 2457 s on 8 cores,
   2025 s of the column's rows and 340 s of planted faults. On the same machine the landed commit
   2a91578 took 1748 s (1334 s of rows, 330 s of faults), so this machine is slower than the one
   that read 1344 s, and the new rows added about 690 s. Most of that is the two three-column
   runs at 9 and 11 uA, about 700 CPU-s each when run alone. The rows also stood behind the
   locked rows, so the seven three-column runs started 600 s into the run. Four changes took
   time back:

   - The double-mode rows, and the three-column rows at the bias ends, stand first among the
     project's rows, so the longest runs start early.
   - Column transients step at most 5 ns and three-column runs 10 ns, each checked against the
     smaller step (the STEP comments give the figures). A first cut at 20 ns for three columns
     left the pedestal run's 20 ns track window without a time point, and CI failed on it at
     commit c293291. A test now keeps two steps in a read window.
   - Settling and phase margin at the bias ends run at 9 uA alone, the end where both are worst
     (phase margin 66.2° against 67.8° at 11 uA, both at ff_hot, and the 5 mV settling time
     1.07 us against 0.90 us; ``signoff sim`` of ``loop`` and ``step`` at both ends while
     designing).
   - The model fault is aimed at a row of the model's RPV at tt alone, so it reruns the model
     bench once instead of at five corners. The planted faults took 86 s instead of 340 s.

   The sign-off run of CI at commit e85d1d0 took 1467 s on 8 cores on that machine, 1306 s of
   the column's rows and 93 s of planted faults, and every configuration ended SIGNOFF PASS.
