Design review
=============

The plan was reviewed before any circuit was designed, by readers who had only the
requirements and the plan, and each finding was fixed in the plan. A second reading of the plan
and the specification added one more case (S1). The table keeps the failing case, its severity,
the fix, and the test or run that covers it now.
Findings 2 and 8 were checked against the circuit as built: the switch PMOS turned out to be
above threshold at 1.65 V at every corner, and the keepers do not reduce skew in the runs made
(see the design notes).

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
     - W_n at the least that settling allows, W_p from the overlap balance, the 2.8 V column of
       the error budget carries the PMOS channel charge.
     - ``make thresholds`` (``runs/switch_thresholds.csv``); row ``rpv`` at 0.8 and 2.8 V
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
     - Row ``model_agreement`` at every corner, both directions: the model bench's hold runs
       give a turn-off term and a kick for each step; ``tests/test_model.py`` (a mirrored step
       axis fails)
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
     - Benches ``trim`` and ``write`` (``trim_at_test``); rows ``pedestal`` and ``rpv`` at every corner
   * - 7
     - The model and the column can trim to codes one apart, up to 0.25 points at 0.8 V.
     - medium
     - The model bench trims once per corner and passes that code on.
     - The model bench prints ``trim_code`` beside ``rpv_delta_pts``; its hold runs and the
       model use that code
   * - 8
     - The last stage's SMP fall (NMOS) and SMPB rise (PMOS) drift apart at sf_hot and fs_hot,
       70 to 190 ps from that stage alone.
     - medium
     - Last stage at most 100 ps and the chains at most 50 ps, with weak cross-coupled inverters
       between SMP and SMPB.
     - Row ``smp_skew``; ``runs/edges_before_sizing.txt`` (sf_hot and fs_hot before the last stage was sized)
   * - 9
     - t_f planned at exactly 2 ns/(1+e_f) leaves no margin for extracted wiring on SMP.
     - medium
     - Aim at (1+e_f)·t_f of at most 1.7 ns, with e_f from extracted edge runs.
     - Row ``smp_fall`` on the extracted core; e_f and (1+e_f)·t_f = 0.39 ns in the design notes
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
       searched variable, while the sampling path makes 0.88 ns and 0.23 ns at tt. The switch
       was sized for edges that are never built.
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
     - Fixed-seed mismatch rows at tt, which gate nothing. The buffer offset (sigma 9.4 mV) takes
       RPV out of 99 to 101 % in 7 of 10 samples, listed in ``signoff/pending``.
     - Stretch rows ``smp_skew_mismatch``, ``rpv_mismatch``, ``buffer_offset``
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
     - ``signoff run signoff/thrensa.toml --only faults``: ``nmos_gate_on_smpb`` fails ``pedestal``
   * - 13
     - A halved hold capacitor as the model's fault fails no row, since the model's parameters
       come from the same netlist and the trim recentres 1.65 V.
     - high
     - The model's fault goes into a block that stays schematic (the output buffer's mirror
       output at half width), against a row on the model's own RPV.
     - Planted fault ``mirror_output_half_width`` fails row ``model_rpv``
       (``signoff run signoff/thrensa.toml``, faults)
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
       (tt: code 4 and −0.275 mV in both, 2026-12-24)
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
