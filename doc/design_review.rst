Design review
=============

The plan was reviewed before any circuit was designed, from the requirements, the plan and
the kit's model cards alone. The figures of the failing cases were worked out by hand, and
nothing was simulated in the review. Each finding was fixed in the plan. A second reading of the
plan and the specification added one more case (S1). The table keeps the failing case, its
severity, the fix, and the test or run that covers it now.

Findings 2 and 8 were later checked against the circuit as built. The switch PMOS is above
threshold at 1.65 V at every corner (``runs/switch_thresholds.csv``), and in the edges runs the
keepers do not reduce skew (design notes, section "Sampling pulse and edges").

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Trim ending on the pedestal's sign alone keeps code 7 at -2.3 mV when code 8 gives
       +0.3 mV, and the pedestal row fails at ff_hot. An LSB planned at 2 mV grows to about
       2.6 mV with supply and the low MIM corner.
     - high
     - Unit finger near minimum width, so one LSB is at most 1 mV at ff_hot. After the four
       steps the code above (below, at 15) is measured too and the smaller \|pedestal\| is kept.
     - ``tests/test_trim.py::test_upper_code_kept_when_nearer_zero``; row ``pedestal`` at ff_hot
   * - 2
     - The switch PMOS sits in an n-well at vdd and is at or below threshold at 1.65 V, so the
       1.65 V null is NMOS channel charge against PMOS overlap charge, and plus writes to 2.8 V
       carry PMOS channel charge.
     - high
     - W_n at the narrowest width that leaves a drawable base PMOS at code 8 (1.53 um), plus
       the drawn-width tolerance. Settling leaves under 1 uV at that width, so it does not set
       W_n. W_p follows from the width relation, and the 2.8 V column of the error budget
       carries the PMOS channel charge.
     - ``make thresholds`` (``runs/switch_thresholds.csv``); ``runs/search.csv``; row ``rpv``
       at 0.8 and 2.8 V
   * - 3
     - With the video held still after the interval, an NMOS gate drawn on SMPB never isolates
       the hold node, yet trim reads 0 mV and write reads 100.00 %.
     - high
     - The trim and write benches move the video to the far end of its range at the end of the
       interval and keep it there until the line is read.
     - Stimulus in ``thrensa/column.py``; planted fault ``nmos_gate_on_smpb`` fails row ``pedestal``
   * - 4
     - The model has no feeding-direction term, so the buffer's input charge on plus writes
       (about 0.29 points at 2.8 V) breaks the model agreement.
     - high
     - Hold-node error as a table over video, start level and code from block runs opened while
       the buffer slews; input pair sized for a kick of at most 3 mV at tt.
     - Row ``model_agreement`` at every corner, both directions, where the model bench's hold
       runs give a turn-off term and a kick for each step; ``tests/test_model.py`` (a mirrored
       step axis fails)
   * - 5
     - One ``ibias`` pin feeding two diodes gives each block about 5 uA, doubling t_w past the
       interval and halving the buffer current.
     - high
     - The ``bias`` cell holds the only diode on the pin and hands vbn and vbp to the delay and
       the buffer.
     - Bench ``edges`` prints t_w at every corner (stretch row ``pulse_width``); row ``rpv``
   * - 6
     - Trimming at each corner's own supply and temperature shows nothing of a code set once at
       test (drift about 2.7 mV/V).
     - medium
     - Trim once at the corner's process with 5.0 V and 27 C, then measure at the corner's own
       supply and temperature.
     - Benches ``trim`` and ``write`` (``trim_at_test``); rows ``pedestal`` and ``rpv`` at
       every corner
   * - 7
     - The model and the column can trim to codes one apart, up to 0.25 points at 0.8 V.
     - medium
     - The model bench trims once per corner and passes that code on.
     - The model bench prints ``trim_code`` beside ``rpv_delta_pts``; its hold runs and the
       model use that code
   * - 8
     - The last stage's SMP fall (NMOS) and SMPB rise (PMOS) drift apart at sf_hot and fs_hot,
       by 70 to 190 ps from that stage alone in the review's hand estimate. The edges bench on
       the first-cut last stage (schematic) gave −62 ps at sf_hot and +44 ps at fs_hot, and
       −19 ps and +50 ps at 5.5 V.
     - medium
     - Last stage at most 100 ps and the chains at most 50 ps, with weak cross-coupled inverters
       between SMP and SMPB.
     - Row ``smp_skew``; ``runs/edges_before_sizing.txt`` (sf_hot and fs_hot before the last
       stage was sized)
   * - 9
     - t_f planned at exactly 2 ns/(1+ε_f) leaves no margin for extracted wiring on SMP.
     - medium
     - Aim at (1+ε_f)·t_f of at most 1.7 ns, with ε_f from extracted edge runs.
     - Row ``smp_fall`` on the extracted core; ε_f and (1+ε_f)·t_f = 0.39 ns in the design notes
   * - 10
     - The 0.8 V budget was written at nominal C_H and vdd, and reaches 8.6 mV at ff_hot. The
       search bound B did not match the table.
     - medium
     - Budget rewritten at ff_hot, B = 0.55 % in the search.
     - Row ``rpv`` at ff_hot; ``make search`` uses B = 0.55 %
   * - 11
     - At 0.8 V the lowest RPV is the plus write, so a search that widens W_n on the minus
       direction moves the wrong way.
     - medium
     - Case D and Case E are the lowest and highest RPV over all cases at each step.
     - ``tests/test_search.py`` (non-monotonic case)
   * - S1
     - The listed corners cancel the spread of the starved delay (C·V_trip/I). High capacitance
       at 5.5 V, which the ranges allow, stretches t_w from 80 ns to about 99 ns, so SMP falls
       after the video moves at 100 ns.
     - high
     - Capacitor and supply spread budgeted independently, nominal t_w near 72 ns, a trip point
       that does not follow vdd; the end of SMP's fall is measured.
     - Rows ``sample_end`` (every corner) and ``sample_end_high_cap`` (ss_cold at 5.5 V)

Review of the first circuit
---------------------------

The first circuit was read against the plan and its own records, and five repairs came out of
it. Each was made before the core was drawn.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The search chose t_r = 6 ns, the top of its grid, and t_f = 1.31 ns, its bound and not a
       searched variable, while the sampling path made 0.88 ns and 0.23 ns at tt (schematic,
       before the core was drawn). The switch was sized for edges that are never built.
     - medium
     - The search runs the edges bench on the built path first and brackets W_n on a grid of
       t_r and t_f that starts at the built edges, t_f included. It keeps the built edges while
       their window holds the width margin, and fails naming the grid points that would work
       otherwise. W_n moved from 1.57 to 1.58 um and the switch followed it.
     - ``runs/search.csv`` (``make search``); ``tests/test_search.py``; chosen against built
       edges in the datasheet
   * - R2
     - The settle row read 0.0001 mV, so it showed no margin and would catch nothing that only
       slows settling.
     - low
     - The step bench also prints the time to settle within 5 mV after each edge.
     - Stretch row ``settle_time`` at every corner
   * - R3
     - The edges bench loaded the hold node with a 20 fF estimate in place of the output buffer.
     - low
     - The output buffer, biased from the bias cell and driving the line ladder, loads the hold
       node.
     - Bench ``edges``; rows ``smp_skew``, ``smp_fall``, ``sample_end``
   * - R4
     - No row sampled mismatch where matching matters beyond the pedestal, so the skew of SMP and
       SMPB, the buffer's random offset and its effect on RPV were never shown.
     - medium
     - Fixed-seed mismatch rows at tt. The buffer offset (σ 9.4 mV) took RPV out of 99 to
       101 % in 4 of 10 samples (98.26 to 103.47 %, extracted core, sign-off run of CI of the
       first 2026-12-24 landing). With the offset trimmed at test, the 10 samples read 99.71 to
       100.14 % (sign-off run of CI at commit cc91102), and ``rpv_mismatch`` now gates.
     - Rows ``rpv_mismatch`` and ``offset_trimmed``; stretch rows ``smp_skew_mismatch`` and
       ``buffer_offset``
   * - R5
     - On a fresh machine ``make test`` failed without pytest and numpy, and ``make write``
       needed steps the README did not give.
     - low
     - ``make test`` installs what the tests import. ``make write`` needs nothing else.
     - ``.ci/run`` on a clean clone with an empty HOME

Layout and model sections
-------------------------

A second reading covered the plan's layout and model sections against the built first circuit,
the netlists and the kit's Magic tech file. Nothing was simulated in that reading.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 12
     - Once the core is drawn the rows simulate the extracted core, so the fault
       ``nmos_gate_on_smpb``, a patch to the switch schematic alone, no longer reaches the
       simulation and is not caught.
     - high
     - A circuit fault inside the core patches ``layout/core.py`` and the schematic together, so
       LVS still matches, with ``build = "make layout"``.
     - ``nmos_gate_on_smpb`` fails ``pedestal`` in
       ``signoff run signoff/thrensa.toml --only faults``
   * - 13
     - A halved hold capacitor as the model's fault fails no row, since the model's parameters
       come from the same netlist and the trim recentres 1.65 V.
     - high
     - The model's fault goes into a block that stays schematic (the output buffer's mirror
       output at half width), against a row on the model's own RPV.
     - Planted fault ``mirror_output_half_width`` fails row ``model_rpv_typical``, the model's
       RPV at tt (``signoff run signoff/thrensa.toml``, faults)
   * - 14
     - After the estimated wire capacitors leave the core schematic for LVS, the Python runs
       (search, trim, sweep, crossings), which join ``cells/`` themselves, simulate a core with
       no wiring at all.
     - medium
     - The estimates live in ``cells/estimates/core_wires.spice``, outside the LVS view, and are
       added by the Python runs while no layout exists. Once drawn, those runs take the
       extracted core from ``signoff extract``, and each record's first line names its netlist.
     - ``tests/test_search.py`` (wire loads inside the core, missing file and failed extraction
       fail); ``make trim`` gives the sign-off trim bench's codes and pedestals at every corner
       (code 4 and −0.275 mV in both at tt, 2026-12-24)
   * - 15
     - An enabled finger line swings 5 V, so 0.1 fF of coupling to the hold net adds one LSB to
       that finger's weight. With 1 fF on g3 the 7 to 8 step turns negative, the trim settles on
       7 and half the range is lost while every row still passes.
     - medium
     - The finger lines run on the far side of the switch row from the hold strap, with the
       video bus between. A row holds every step of a 16-code sweep at 1.65 V under test
       conditions between 0.2 and 1.0 mV.
     - Row ``trim_step`` at every corner on the extracted core; hold-net coupling in the design
       notes

Column offset
-------------

A third reading took the plan's first answer to the buffer's random offset, a 13 times larger
input pair and a long mirror at high overdrive, against the built output buffer. It was worked
by hand from the netlists and the kit's model cards, and nothing was simulated in it. The plan
now trims the offset at test instead.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 16
     - At ff_hot, writing 2.8 V from 0.8 V and back, the buffer is still slewing at turn-off
       with its pair fully steered. The inp device then takes its channel charge from the
       isolated hold node when it turns back on. That charge is 1.9 fC with today's 3 um² and
       25 fC at 39 um², about 23 mV at tt, against a whole error budget of 28 mV at 2.8 V and
       8 mV at 0.8 V. The kick grows with W·L while σ falls only as 1/√(W·L).
     - high
     - The pair keeps its size. The offset is trimmed at test by a 5-bit current DAC into the
       first stage on static pins, which reads the line against the video in track before the
       switch trim.
     - Row ``rpv`` at every corner (99.73 to 100.15 %); row ``offset_trimmed`` at 0.8, 1.65
       and 2.8 V over 20 samples (−1.08 to +1.21 mV, bench ``offset_trim``), both in the sign-off
       run of CI at commit cc91102
   * - 17
     - A mirror at 0.6 V of overdrive either pulls the second stage along (g_m2 0.33 mS, second
       pole at 2.6 MHz against a 2.4 MHz unity-gain frequency, phase margin about 50°) or does
       not. In the second case XMX has 0.88 V across it against 1.33 V on XMM at ff_hot, which
       gives about 1.5 mV of systematic offset, and XMX is in triode at 0.8 V of overdrive.
     - high
     - The mirror keeps the second stage's overdrive. Every code of the trim must keep XMX's
       V_DS − V_dsat at 0.2 V or more at ff_hot and the phase margin at 60° or more at every
       corner.
     - The loop bench at offset codes 0 and 31 at every corner (row ``phase_margin_trim``,
       75.5° at worst); ``runs/buffer_codes.csv`` (XMX V_DS − V_dsat at every code and corner,
       ``make buffer-codes``, 0.69 V at worst)
   * - 18
     - The kit draws PMOS mismatch through the oxide thickness, so δ|V_T| would grow with
       √(Φ_s + V_SB). With the pair's well on vdd, V_SB is about 1.6 V at a 1.65 V video and
       2.3 V at 0.8 V, so σ at 0.8 V would be about 1.12 times the 1.65 V figure. A trim set at
       1.65 V would then leave 12 % of each offset at 0.8 V (3.4 mV at 3σ), where the RPV
       window is 8 mV. A 20-sample σ also has a standard error of about 16 %.
     - medium, not borne out
     - None needed, since the simulated offset does not depend on the level. The pair's well
       stays on vdd, and the trimmed-offset row still runs at all three levels.
     - The offset bench at 0.8, 1.65 and 2.8 V over the 20 samples of tt (a run made while
       designing, schematic buffer before the trim) gave σ 9.39 mV at each level, and no sample
       moved by more than 0.2 mV between levels. With the trim, ``runs/offset_samples.csv``
       gives at most 0.24 mV from the 1.65 V offset at code 16 and 0.31 mV after trim, and row
       ``offset_trimmed`` reads all three levels
   * - 19
     - At ff_hot, writing 0.8 V from 2.8 V, the line falls about 1.5 V after the hold node is
       isolated. Each fF between inp and the line, out or inn moves the hold node by about
       1.6 mV with the sign of the injection. A cross-quad crosses its inp and inn straps, and
       at about 0.04 fF/um a parallel run of 10 um exceeds the 0.3 fF that the budget leaves.
       The wire from the core's hold port to the buffer is in neither layout.
     - medium
     - A vss shield runs between the inp strap and inn, out and x. The extracted coupling of
       inp to line, out, x and video is reported and must stay within 0.1 fF in all. The hold
       wire between the blocks keeps an estimated load.
     - The extracted coupling of inp: 0.053 fF to inn and 0.042 fF to x, none to out, and video
       is not in the buffer's layout, 0.094 fF in all (``signoff extract
       signoff/output_buffer.toml output_buffer``, 2026-12-25). The hold wire between the
       blocks keeps 4 fF in ``cells/column.spice``. Row ``rpv`` on the extracted core and
       buffer in the sign-off run of CI at commit 205707c
   * - 20
     - The patch of the planted fault ``mirror_output_half_width`` takes XMM, XMX and XMD as
       its context lines. A changed mirror makes the patch fail to apply, and a check that
       cannot run fails CI.
     - low
     - The patch is regenerated against the new netlist, with ``build = "make layout"`` once
       the buffer is drawn.
     - The patch regenerated against the drawn buffer's netlist, with ``build = "make layout"``,
       and caught by row ``model_rpv`` in the sign-off run of CI at commit 205707c

Finding 16 was also checked at tt on the writes at code 4, with the pair at 12/4 um (16 times
the area) in place of 3/1 um, in a run made while designing (extracted core, schematic buffer).
The minus write at 0.8 V moved by −15.9 mV and the plus write at 2.8 V by +29.0 mV, and both
break RPV. The plus write at 0.8 V and the minus write at 2.8 V moved by under 1 mV.

Double sampling
---------------

A fourth reading took a first plan for double sampling as a mode, which doubled the ramp
capacitance and carried today's write stimulus into a three-column bench, against the built
pulse shaper, core and write stimulus. It was worked by hand from a linear RC estimate, and
nothing was simulated in it. In double mode each column's switch opens one interval T early,
while the video still holds the previous column's level, and the pulse spans 2T. Below, v is a
column's target, a its previous level (the previous column's video) and b the neighbour's
previous level. Each finding is now covered by the built mode, in the sign-off run of CI at
commit 4f47545 (2026-12-25) unless another run is named.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 21
     - At ff_hot with v = 1.65 V and a = b = 0.8 V, the column sees its own level only from T to
       turn-off, 1.96 × 61.4 − 100 ≈ 20 ns. From T its hold node settles together with the
       neighbour's through the 1 kohm source (τ ≈ 3.2 ns). The residual is −1.6 to −2.1 mV, or
       −2.3 to −2.8 mV with the trimmed pedestal, outside ±2 mV, and −3.3 to −4.2 mV at ff,
       5.5 V, −20 C with low C. The 0.8 V budget reaches 9.8 mV against 8 mV.
     - high
     - A second ramp MIM, switched in by the mode, is sized so that SMP's 50 % fall comes at
       least T + 30 ns after the strobe at the shortest corner (about 2.25 times t_w) and its
       fall ends by 196 ns at the longest.
     - Rows ``double_fall_mid`` (139.2 ns at ff_hot, the least of the five corners) and
       ``double_fall_mid_temperature`` (136.9 ns at ff_hot and −20 C), against 130 ns. The
       residual that the finding feared is gone: ``double_pedestal`` reads −0.16 to +0.78 mV on
       the three-column bench.
   * - 22
     - Today's write stimulus moves the video to the far end after each interval, so b is at the
       far end from a. At 1.65 V this nearly cancels the residual (+0.3 mV in place of
       −2.1 mV), and the case of finding 21 would pass.
     - high
     - Write cases with b = a for every target, and with a = v and b at the far end.
     - Row ``double_rpv`` (99.543 to 100.31 %) on the three-column bench: b = a at the far end
       of each target, and a = v with b at the far end, each with the next level at the far end
       and at the target. b = a at the near end read 0.10 to 0.16 points nearer 100 % at tt
       (``signoff sim`` of the double bench while designing), so the far end is kept.
   * - 23
     - The search's deck has one hold node and the target on the bus from t = 0. With a 2T
       period it tracks the column's own video for the whole pulse and records margin that does
       not exist. With a period of T it rejects the built pulse of 141 ns.
     - medium
     - The search's double-mode deck steps the video from a to v at T, adds the neighbour's
       switch and hold from T, and takes the built t_w.
     - ``runs/search_double.csv`` (``make search-double``): the built switch with the next
       column's switch and hold on the bus from T and the built double-mode t_w. Every case is
       inside the 0.55 % band, with 0.297 points left at the least (ff_hot, 0.8 V).
   * - 24
     - A model that starts from the previous column's level with τ = (1 kohm + R_on)·C_H gives
       0.1 mV at ff_hot and 0.8 V, where the transistors give 2.4 mV. That is 0.28 points
       against the 0.2-point agreement.
     - high
     - The model settles both hold nodes together from T, with amplitude (a + b − 2v)/2 and
       window t_r + t_w − T.
     - Row ``double_model_agreement``: −0.0129 to +0.0055 points over the 20 writes at each
       corner, against ±0.2 points.
   * - 25
     - A fall-end row at 198 ns is 2 ns looser than the pulse budget, which ends the pulse at
       2T(1 − ε_T) = 196 ns.
     - low
     - The row is set at 196 ns.
     - Rows ``double_fall_end`` (189.1 ns at ss_cold) and ``double_fall_end_high_cap``
       (183.3 ns at ss_cold and 5.5 V), against 196 ns.

Offset trim over temperature and the video bus
----------------------------------------------

A fifth reading took the landed offset trim and the write stimulus. It ran the trimmed-offset
bench at −20 and 85 C and at 4.5 and 5.5 V (tt, 20 samples, trimmed at 27 C and 5.0 V), and
reran the ff_hot writes of a sign-off run of CI with the video bus held at the target after
turn-off. Findings 26 to 31 are built and listed below, with 32 and 33, which belong to double
sampling as a mode. Findings 34 to 36 belong to the joint sizing of the delay, sampling buffer
and switch, which is not built yet, and stay open with it.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 26
     - At ff_hot the minus write at 0.8 V read 99.32 % with the bus held at 0.8 V after
       turn-off, against 99.73 % when it moved to 2.8 V. Magic extracted 1.44 fF from hold to
       video in the first drawing against the budget's 0.1 fF, and the far-end move hid it in
       the worst direction, so the ±0.5 % stretch row was missed while reported as met.
     - high
     - Every write case runs with the next level at the far end and at the target, and the
       write record names it. The switch row is shielded in the core script (vss li over the
       gates, a met1 vss line, a met2 vss plate over the video side): 0.016 fF extracted. A
       feedthrough bench on the extracted core steps the bus by 2 V with the switch off. The
       model takes the next level, with the feedthrough from its block run on the extracted
       core.
     - Rows ``rpv_typical``, ``rpv``, ``rpv_tight``, ``rpv_mismatch`` and ``model_rpv`` on both
       next levels; ``runs/write.csv`` (``make sweep``, 99.551 to 100.308 % over the five
       corners and both next levels, no write moving by more than 0.005 points between them);
       rows ``feedthrough`` (±0.2 mV) and ``feedthrough_coupling`` (0.1 fF)
   * - 27
     - Trimmed at 27 C, tt sample 9 read +4.64 mV at −20 C and −4.92 mV at 85 C, with 3 and
       11 of 60 values outside ±2.6 mV. The DAC's step was I_unit/g_m1, and g_m1 falls with
       temperature.
     - high
     - An auxiliary pair on x and the mirror node, each side four of the pair's 3/1 um fingers
       in series, its gates across a res_high_po ladder from a vref that does not move with
       temperature: the referred step V_rung · g_m,aux/g_m1 is a ratio of like devices times a
       fixed fraction of vref.
     - Row ``offset_trimmed_temperature``: −1.019 to +1.147 mV at −20, 27 and 85 C over the
       20 samples of tt at 0.8, 1.65 and 2.8 V (``signoff sim signoff/thrensa.toml offset_trim
       --corner tt --samples 20 --at temp=-20,27,85``, schematic buffer, 2026-12-24)
   * - 28
     - The 0.42/17.5 um unit sink moved −4.9 % and +5.4 % from 27 C to −20 and 85 C while its
       4/2 um diode stayed flat, a third of the drift.
     - high
     - The current sinks are gone. The main tail, the auxiliary tail and their diode are one
       32/4 um PMOS unit, so their gate comes from a diode of the same unit devices.
     - Rows ``trim_span``, ``trim_span_temperature`` and ``trim_span_supply``
   * - 29
     - The 20-sample row passed a step drift up to −7 %/+9 %, the row never left 5.0 V, and at
       4.5 V, −20 C and 2.8 V XMT left saturation (18.0 against 20.1 uA).
     - high
     - A row on the buffer alone without mismatch: the span from code 0 to 31 at 0.8, 1.65 and
       2.8 V within ±2.5 % of its value at 27 C and 5.0 V, at each corner's own conditions and
       at −20, 85 C and 4.5, 5.5 V at tt. The tail is eight 32/4 um units at about a seventh of
       vbp's density.
     - Rows ``trim_span`` (1.03 % at worst, fs_hot), ``trim_span_temperature`` (1.52 %, sf_hot
       at −20 C, from a run at all five corners) and ``trim_span_supply`` (−1.13 %, ff_hot at
       4.5 V) (span bench, ``signoff sim ... span`` at the five corners, 2026-12-24). At 4.5 V,
       −20 C and 2.8 V each tail unit has 0.237 V across it against a V_dsat of 0.117 V (an
       operating point of the span deck at tt)
   * - 30
     - A ladder of res_high_po moves +3.4 % at 85 C, and a ladder current copied from the
       reference moves 4.2 %/V.
     - medium
     - The ladder hangs from vref, an NMOS diode at the density where its V_GS does not move
       with temperature, so V_rung is vref/131 and the rungs' coefficient cancels. vref's source
       is a 16/4 um copy of vbp. res_xhigh_po is not used.
     - Rows ``trim_span_temperature`` and ``trim_span_supply`` as above
   * - 31
     - The auxiliary pair adds its own offset (9.8·√f mV referred at tail fraction f), so 3.5σ
       reaches 35 to 37 mV against a ±35 mV range. A narrow auxiliary device is not a like
       device.
     - medium
     - f = 1/4 from the pair's own 3/1 um finger, four in series a side. The auxiliary pair
       adds little (a 15/20 um pair in place of 6/8 um left σ at 11.44 mV against 11.47 mV);
       the mirror gave about 6.6 mV and is now 48/8 um, which brings σ to 9.66 mV over 60
       samples. The codes' centre is halfway between taps 15 and 16, so the range is 15.5 steps
       each way.
     - ``runs/buffer_codes.csv`` (``make buffer-codes``): code 0 at −34.40 mV or below and code
       31 at +34.32 mV or above at every corner, steps 2.18 to 2.47 mV, each of one sign, against
       3.5σ = 33.8 mV (offset bench, ``--samples 60 --seed 7`` at tt, 2026-12-24), and 34.3 mV
       on all 100 samples drawn, so it just covers 3.5σ. The plan's
       ±38 mV is not reached: with the largest step under 2.5 mV, vref's spread over process
       leaves ±34.3 mV at sf_hot
   * - 32
     - A double-mode t_w taken from the pulse budget, 155.5 ns at the longest case, gives about
       112 ns at the shortest (ff, 5.5 V, −20 C, low C), 18 ns short of T + 30 ns, and a 0.8 V
       write from a = b = 2.8 V is then off by 43 mV.
     - high
     - The second ramp MIM is sized to the window at both ends, and the budget is only a check.
     - Rows ``double_fall_mid_temperature`` (136.9 ns) and ``double_fall_end`` (189.1 ns). The
       budget itself is not met: with ε_w = 0.25 it allows 155.5 ns of t_w, and the built pulse
       is 162.6 ns at tt (``runs/search_double.csv``). The built spread is −16 % (ff_hot at
       −20 C) to +16 % (ss_cold), inside the ±25 % that ε_w takes, so the window holds where the budget
       does not.
   * - 33
     - The plan named high C at 5.5 V as the longest pulse. Since the current sources went to
       L = 4 it is ss_cold at 4.5 V (83.8 ns against 80.7 ns), so a MIM sized at the named case
       would end the pulse past 98 ns at ss_cold.
     - medium
     - The longest case is taken from the corners and the crossings.
     - Rows ``sample_end`` (84.9 ns at ss_cold) and ``sample_end_high_cap`` (81.9 ns) in single
       mode, ``double_fall_end`` (189.1 ns at ss_cold) and ``double_fall_end_high_cap``
       (183.3 ns) in double mode. Over the crossings the longest double-mode pulse ends at
       177.3 ns (ff_hot with high R and C, ``runs/crossings.csv``).

Double mode against its bias current
------------------------------------

A sixth reading ran the three-column bench of the landed double mode with the bias reference
10 % and 5 % low at ss_cold and 10 % high at ff_hot, and read the plan for the bias repair,
joint sizing and the whole column drawn against the cells, benches and configurations. Findings
37 to 39 are built and listed below. Finding 42 belongs to joint sizing and stays open with it.
Findings 40 and 41 belong to the drawn column, which is not built yet.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 37
     - ss_cold with the bias reference at 9 uA: the double-mode pulse, a doubled
       current-starved delay (139 to 189 ns over the corners at 10 uA), ends past the bus's
       move at 2T. The pedestal reads 164.6 mV and RPV 90.4 to 137 %.
     - high
     - The bias reference is stated as 10 uA ±10 %, and the double-mode pulse is re-timed from
       the strobe's fall (finding 38), so only the single-mode delay lies past the column's
       interval. Every deck takes the reference as ``.param ibias``, and the command benches
       read ``SIGNOFF_IBIAS``.
     - Rows ``sample_end_bias``, ``double_fall_end_bias`` and ``rpv_bias_low`` and
       ``double_rpv_bias_low`` at ss_cold with 9 uA, ``double_fall_mid_bias``,
       ``rpv_bias_high`` and ``double_rpv_bias_high`` at ff_hot with 11 uA, ``settle_bias``
       and ``phase_margin_bias`` at every corner with 9 uA, ``power_bias`` and
       ``double_power_bias`` at tt with 11 uA
   * - 38
     - Starting today's one-shot on the strobe's fall fails: its ramp charges only while clk is
       high and is cleared only by the starved sink, and the pulse is NAND(clkd, armed), so
       SMP would end with the strobe (50 % fall about 101 ns against 130 ns).
     - high
     - In double mode the strobe is one interval wide and one interval early. The ramp is held
       at vss by an unstarved reset while the strobe is high and runs from its fall, and the
       one-shot gate is the majority of clkd, armed and double, which is clkd OR armed in the
       mode. armed rises early in the strobe, so SMP runs from the strobe into the ramp with no
       gap. The double-mode edges deck, the three-column bench, the hold runs, the power deck
       and the model's testbench take the one-interval strobe.
     - Rows ``double_fall_mid``, ``double_fall_end`` and their bias-end rows;
       ``tests/test_double.py`` and ``tests/test_model.py`` for the strobe in every stimulus
   * - 39
     - Removing the second ramp MIM leaves its planted fault with nothing to patch.
     - medium
     - The fault ``pulse_gate_on_inverted_select`` takes the one-shot gate's mode input from
       the inverted select, so in double mode SMP ends with the strobe.
     - The fault list of ``signoff/thrensa.toml``, caught by ``double_fall_mid``
   * - 42
     - Joint sizing that drops stage-2 designs only by a margin and runs stage 3 at 10 uA can
       choose a design whose double-mode fall end passes 196 ns at ss_cold with 9 uA.
     - medium
     - Every sized design runs the bias-end rows, and stage 2 drops a design that misses a
       window row at 9 or 11 uA, with no margin taken off the rows.
     - Open until joint sizing is built (``make size`` does not exist yet). The bias-end rows
       that it must run are in place.
