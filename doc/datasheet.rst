Thrensa column sample-and-hold
==============================

Thrensa samples the video bus of an LCD source driver onto a 1 pF hold capacitor during its
column's 100 ns video interval, holds the sample for the rest of the 2.5 us line, and drives the
20 pF column line through a unity-gain buffer. It is built in SKY130 on g5v0d10v5 devices and
runs from one 5.0 V ±10 % supply from −20 to 85 C. With its ``double`` pin high it samples
across two intervals, overlapping each neighbour by one (see Double sampling).

The core (switch, trim fingers, last sampling stage and hold capacitor) and the output buffer
are drawn and extracted, and every row is judged on their extractions. The bias cell, pulse
shaper and sampling buffer are simulated as schematics. A real-number SystemVerilog model of
the column (``model/column.sv``) takes its parameters from block runs and is held to the
transistors at every corner. Each table names its run and whether its figures come from the
model, a schematic or the extracted blocks, and figures are without mismatch unless stated.
The sign-off run of CI that the tables name is ``bash .ci/run`` on a clean clone of commit
e85d1d0 on 2026-12-25, which ended SIGNOFF PASS for all three configurations (the column, the
core and the output buffer).

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Level
     - Function
   * - vdd, vss
     - supply
     - 5.0 V ±10 %, 0 V
     - the one supply
   * - video
     - input
     - 0.8 to 2.8 V
     - video bus, driven from about 1 kohm
   * - clk
     - input
     - 0 / vdd
     - column strobe, once a line, 100 ns wide. It rises at the start of the video interval, or
       one interval earlier in double mode.
   * - track
     - input
     - 0 / vdd
     - holds the switch on, for production trim only
   * - double
     - input
     - 0 / vdd, static
     - double sampling when high
   * - trim0 to trim3
     - input
     - 0 / vdd, static
     - trim code, with trim0 as the least significant bit. Code 8 is the design point of the
       width relation, and the drawn core trims to code 7 or 8.
   * - offset0 to offset4
     - input
     - 0 / vdd, static
     - buffer offset code, with offset0 as the least significant bit. Code 16 is mid-scale, and a
       higher code raises the line by about 2.4 mV a step at tt.
   * - ibias
     - input
     - 10 uA ±10 % into the pin
     - bias reference, sunk by an NMOS diode
   * - line
     - output
     - 0.8 to 2.8 V
     - column line, 20 pF

Operation
---------

The strobe's rising edge starts a current-starved one-shot, which sets the sampling pulse width
t_w (in double mode the strobe's fall starts it, see Double sampling). The ramp capacitor is charged from a 10 uA copy of the bias reference and detected by an
NMOS whose trip point is its own gate-source voltage, so t_w does not follow the supply. Two
tapered inverter chains and a last stage with weak cross-coupled inverters give SMP and SMPB,
and each trim finger's gate is driven by a NAND of the SMPB-phase signal and its trim bit, so
an enabled finger switches with the base PMOS and a disabled one stays off.

The switch is an NMOS of 1.58/0.5 um in parallel with a base PMOS of 0.58/0.5 um and fingers
of 1, 2, 4 and 8 unit PMOS of 0.42/0.5 um. At code 8 the PMOS totals 3.94 um, on the width
relation W_p = 2.759·W_n − 0.417 um that cancels the injected charge at 1.65 V. The sizes come
from the bracketing search (``python3 -m thrensa.search``, the command of ``make search``, on
eight workers, run of 2026-12-25, 317 s, on the extracted core and output buffer,
``runs/search.csv``).

The search first runs the edges testbench on the sampling path at every corner and takes the
edges at tt as its own. It then brackets W_n over t_r from there to 6 ns and t_f from there to
its bound of 1.31 ns. The window at the built edges is 1.53 to 3.28 um. It does not move with
t_r, and W_n,max grows to 4.13 um at the longest t_f. We keep the edges that the drawn last
stage makes, so the pulse that the search chose is the one that is built.

.. list-table:: Sampling edges at tt, chosen against built (extracted core)
   :header-rows: 1

   * - Edge
     - Chosen by the search
     - Edges testbench
   * - t_r, strobe 50 % to SMP 90 %
     - 0.987 ns
     - 0.987 ns
   * - t_f, SMP 90 to 10 %
     - 0.304 ns
     - 0.304 ns
   * - t_w, SMP 50 % to 50 %
     - 77.1 ns from the budget, checked from 57.8 to 96.3 ns
     - 72.2 ns

The chosen column is from ``runs/search.csv`` above, and the testbench column from
``signoff sim signoff/thrensa.toml edges --corner tt`` of 2026-12-24 on the extracted core of
that day's layout. The search record was remade on 2026-12-25 (``-j 4``, 378 s) after the
double pin added its switch to the ramp, and it chose the same widths and edges, with the
built t_w at tt now 72.4 ns. Each corner's writes were also checked at that corner's own edges and pulse
width, with RPV from 99.72 % (ff_hot) to 100.19 % (fs_hot).

The buffer is a PMOS-input two-stage amplifier with a 4 pF Miller capacitor and a 4 kohm
nulling resistor, with 20 uA in the first stage and 100 uA in the second. Beside its input pair
an auxiliary pair with a 5 uA tail, its gates across a resistor ladder, trims the buffer's offset
by a 5-bit code (see Production trim).

.. list-table:: Timing of one write, over the five corners (sign-off run of CI at commit e85d1d0, 2026-12-25, extracted core and buffer; t_r from the edges runs of ``make search-double`` on the same netlists)
   :header-rows: 1

   * - Interval
     - Value
     - Note
   * - Strobe 50 % to SMP 90 %
     - 1.19 to 1.46 ns
     - edges bench
   * - Sampling pulse t_w, SMP 50 % to 50 %
     - 61.5 to 83.8 ns
     - edges bench
   * - Strobe 50 % to SMP 10 % on its fall
     - at most 85.0 ns (ss_cold)
     - must end before the video moves at 100 ns
   * - Video stable
     - from the strobe to 100 ns after it
     - the next pixel's level may follow
   * - Line within 5 mV of its level after a 2 V step
     - 0.48 to 0.98 us
     - step bench, extracted buffer
   * - Line period
     - 2.5 us
     - one sample a line

With the switch open, the video bus still reaches the hold node through the switch row, which
is shielded so that 0.016 fF remains (row ``feedthrough_coupling``). The held level moves by
0.015 mV per volt that the video moves afterwards (tt, model bench), 0.036 mV at most for a 2 V
move at any corner (row ``feedthrough``). Every RPV row takes each write twice, with the next
pixel at the far end of the video range and with the bus left at the target.

.. image:: figures/turnoff.png

The turn-off figure is made by ``make plots`` from the edges bench's circuit on the extracted
core and buffer at tt, code 8 (run of 2026-12-25). SMP falls from 90 % to 10 % in 0.30 ns, SMPB rises with
it, and the hold node dips by about 1.5 mV while the NMOS still conducts, then settles about
0.3 mV above 1.65 V.

Production trim
---------------

The part is trimmed once at test, with the video at 1.65 V, 5.0 V and 27 C. The buffer's
offset is trimmed first and the switch second. Both codes are static pins, so a tester sets
them from its own registers or fuses.

With ``track`` high the hold node follows the video, so the line less the video is the buffer's
offset alone. Five steps set the offset code from the top bit down, keeping a bit while the line
reads below the video, since a higher code raises the line. The code above (below, at 31) is
then measured too, and the code with the smaller offset is kept.

The auxiliary pair's drains sit on the first stage's two loads. One gate is held halfway between
taps 15 and 16 of a ladder of equal res_high_po rungs and the other takes the tap that the code
picks, so code c unbalances the pair by c − 15.5 rungs. The referred step is the rung voltage
times the ratio of the two pairs' g_m. Both pairs are built of the same 1.5/1 um finger at one
current density, so the ratio does not move with temperature, and the ladder hangs from a
reference that does not either, so a trim set at 27 C holds from −20 to 85 C. The step is
2.27 to 2.35 mV at tt and 2.19 to 2.47 mV over the corners, every step of one sign, and code 0
reads −34.45 to −37.58 mV and code 31 +34.35 to +38.18 mV over the corners (``make
buffer-codes``, ``runs/buffer_codes.csv``, run of 2026-12-25, extracted buffer). The buffer's
random offset has σ 9.82 mV over the 20 samples of tt on the extracted buffer (row
``buffer_offset``), so ±3.5σ is ±34.39 mV. Code 31 falls 0.04 mV short of it at sf_hot and
reaches it by under 0.01 mV at ff_hot, and every other end of the range covers it. The trim
leaves at most about half a step. From code 0 to
code 31 the span moves from its value at 27 C and 5.0 V by at most 1.09 % at each corner's own
conditions, 0.80 % at −20 and 85 C and 0.42 % at 4.5 and 5.5 V at tt (rows ``trim_span``,
``trim_span_temperature`` and ``trim_span_supply``, sign-off run of CI at commit 4f47545), and
by at most 1.52 % at −20 and 85 C and 1.13 % at 4.5 and 5.5 V when those are run at every corner
(span bench, ``signoff sim`` at the five corners, 2026-12-24, schematic buffer before the pair
was drawn in halves).

The switch is trimmed next, at the offset code just found. The line is read in track and again
after the turn-off edge, and the difference is the pedestal, in which the buffer's offset
cancels. Four steps set the code from the top bit down, keeping a bit while the pedestal stays
negative, since a negative pedestal calls for a wider PMOS. The code above (below, at 15) is
then measured too, and the code with the smaller pedestal is kept. One LSB moves the 1.65 V pedestal by 0.65
to 0.75 mV at tt on the extracted core (row ``trim_step``).

.. list-table:: Trim at every corner (``make trim``, run of 2026-12-25, extracted core and buffer)
   :header-rows: 1

   * - Corner
     - Offset code
     - Offset after trim (mV)
     - Switch code
     - Pedestal at code 8 (mV)
     - Pedestal after trim (mV)
   * - tt (5.0 V, 27 C)
     - 15
     - −1.113
     - 7
     - 0.351
     - −0.229
   * - ss_cold (4.5 V, −20 C)
     - 16
     - 1.247
     - 8
     - 0.322
     - 0.322
   * - ff_hot (5.5 V, 85 C)
     - 16
     - 1.004
     - 7
     - 0.567
     - −0.164
   * - sf_hot (4.5 V, 85 C)
     - 16
     - 1.072
     - 8
     - 0.504
     - 0.504
   * - fs_hot (4.5 V, 85 C)
     - 15
     - −0.936
     - 7
     - 1.371
     - 0.787

Without mismatch the buffer alone reads +1.00 to +1.53 mV at code 16 and −0.94 to −1.24 mV at
code 15 over the corners (``runs/buffer_codes.csv``), half a step each way, since the codes'
centre sits between them. In the column the trim keeps the nearer and leaves 0.94 to 1.25 mV. The codes are found at 5.0 V and 27 C and then held at the
corner's own supply and temperature, so the trimmed pedestal is not zero at the corners. It
stays inside ±2 mV. On the extracted core the pedestal at code 8 is 0.32 to 1.37 mV, since the
shielded switch row leaves 0.016 fF from hold to video, and the switch trim settles at codes 7
and 8, one code from the design point.

.. image:: figures/trim.png

.. image:: figures/codes.png

The second figure shows the pedestal at 1.65 V under test conditions for each of the 16 codes,
with each corner's process and offset code 16 (``make codes``, ``runs/codes.csv``, run of
2026-12-25, extracted core and buffer). It rises steadily with the code, from −5.26 to −3.84 mV
at code 0 to +3.88 to +5.92 mV at code 15, in steps of 0.49 to 0.80 mV.

Double sampling
---------------

With ``double`` high, each column's switch closes one interval early, while the bus still holds
the previous column's pixel, and stays closed through its own interval, so the pulses of
adjacent columns overlap by one interval. This is the double sampling of the sampling switch
procedure (section 2.5, "Sampling Methods"). The shift register gives each column the same
100 ns strobe as in single mode, one interval before the column's own video interval.

In the mode the pulse shaper holds its ramp at vss through an unstarved NMOS pair while the
strobe is high, and the ramp runs from the strobe's fall. The one-shot gate is the majority of
the buffered strobe, armed and the pin. That is the strobe AND armed in single mode, and the
strobe OR armed in double mode. The reset raises armed about 12 ns into the strobe at tt, so SMP
rises with the strobe and runs on into the ramp with no gap, and it falls one delay after the
strobe's fall. Only the single-mode delay's spread, which goes as 1/I_bias, lies past the
column's interval. After its trip the ramp charges on to vdd until the next strobe, so the trip
detector's 10 uA load runs for most of the line, which costs about 50 uW in the mode. The switch
code trimmed in single mode is kept, since the turn-off edge and the hold node are the same in
both modes.

During the first interval the hold node is precharged toward the previous column's level a.
From T the next column closes onto the same bus, starting from its own level of the previous
line b, and the two hold nodes settle together through the 1 kohm source. Their mean settles
with τ ≈ (2 kohm + R_on)·C_H, about 3 to 5 ns, and leaves (a + b − 2v)/2 · e^(−window/τ) at
turn-off, so the pulse must stay on well past T. SMP's 50 % fall must come at least T + 30 ns
after the strobe in the shortest case (ff_hot with the bias reference at 11 uA, and ff, 5.5 V,
low C at −20 and 85 C). Its fall must end by 2T(1 − ε_T) = 196 ns in the longest (ss_cold at
4.5 V with the reference at 9 uA, and high C at 5.5 V).

.. list-table:: Timing in double mode (sign-off run of CI at commit e85d1d0, 2026-12-25, bench ``edges_double``, extracted core)
   :header-rows: 1

   * - Interval
     - Value
     - Note
   * - Strobe width
     - 100 ns
     - rises one interval before the column's own interval
   * - Strobe 50 % to SMP 50 % on its fall
     - 163.4 ns (ff_hot) to 185.7 ns (ss_cold)
     - at least 130 ns; 161.8 ns at ff_hot and −20 C
   * - Strobe 50 % to SMP 10 % on its fall
     - at most 185.8 ns (ss_cold), 182.8 ns with high C at 5.5 V
     - at most 196 ns
   * - The same at the ends of the bias reference
     - 50 % fall 158.8 ns (ff_hot, 11 uA), fall end 193.7 ns (ss_cold, 9 uA)
     - rows ``double_fall_mid_bias`` and ``double_fall_end_bias``
   * - Over the seven crossings
     - 50 % fall from 167.6 ns, fall end at most 180.5 ns
     - ``runs/crossings.csv`` (``make crossings``, run of 2026-12-25)

.. image:: figures/double.png

The timing diagram is made by ``make plots`` from the three-column bench's deck at tt, on the
extracted core and buffer (run of 2026-12-25). It shows a write of 1.65 V after 2.8 V with the
right column starting from 2.8 V and the bus moving back to 2.8 V after the middle column's interval.
Each strobe rises 100 ns after its left neighbour's and lasts one interval, and SMP falls about
174 ns after its own strobe. Both hold nodes reach 1.65 V within a few ns of T, long before the
middle column opens.

The three-column bench (bench ``double``) puts three columns on one video bus through the
1 kohm source, with strobes 100 ns apart and 100 ns wide, and reads the middle column at the end
of its line. Each hold node starts at its level of the previous line, the left and middle ones at
a and the right one at b. The writes take b = a at the far end of each target, which both leaves
the largest residual and leaves the buffer slewing at turn-off, and a = v with b at the far end,
where the neighbour alone pulls the bus. Each is taken with the next column's level at the far
end and at the target, which gives twenty writes a corner at 0.8, 1.2, 1.65, 2.2 and 2.8 V. The
pedestal is read on the same bench with every level at 1.65 V, as the line after turn-off less
the line in track.

.. list-table:: Three-column bench in double mode (sign-off run of CI at commit e85d1d0, 2026-12-25, extracted core and buffer)
   :header-rows: 1

   * - Corner
     - Switch code
     - Pedestal (mV)
     - RPV (%)
     - Model less transistors (points)
   * - tt
     - 7
     - −0.175
     - 99.545 to 100.179
     - −0.0133 to +0.0008
   * - ss_cold
     - 8
     - +0.360
     - 99.968 to 100.270
     - −0.0033 to +0.0047
   * - ff_hot
     - 7
     - −0.170
     - 99.706 to 100.296
     - −0.0137 to +0.0028
   * - sf_hot
     - 8
     - +0.526
     - 99.870 to 100.307
     - −0.0079 to +0.0034
   * - fs_hot
     - 7
     - +0.767
     - 99.618 to 100.233
     - −0.0056 to +0.0050
   * - ss_cold, 9 uA
     - 8
     - +0.360
     - 99.970 to 100.266
     - −0.0033 to +0.0051
   * - ff_hot, 11 uA
     - 7
     - −0.173
     - 99.701 to 100.301
     - −0.0136 to +0.0030

The last two lines are the bias-end runs of the same bench (rows ``double_rpv_bias_low`` and
``double_rpv_bias_high``); their pedestal and model columns come from the same runs made with
``signoff sim`` while designing (at the 5 ns step of that day), since those rows judge RPV alone. The lowest write at every
corner is b = a = 2.8 V at 0.8 V, and the highest b = a = 0.8 V at 2.8 V. The window from T to
turn-off is about 63 ns at ff_hot and 74 ns at tt against τ of 3.1 to 3.5 ns, so nothing of the
residual is left. The double-mode pedestal differs from the single-mode one by up to 0.054 mV
(−0.175 against −0.229 mV at tt), since the next column's switch is still on the bus when the
middle column opens.

.. list-table:: Rows of double mode (sign-off run of CI at commit e85d1d0, 2026-12-25)
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Corner
     - Source
   * - SMP 50 % fall after the strobe (``double_fall_mid``)
     - ≥ 130 ns
     - 163.4 ns
     - ff_hot
     - extracted core and buffer
   * - The same at ff, 5.5 V, low C, −20 and 85 C (``double_fall_mid_temperature``)
     - ≥ 130 ns
     - 161.8 ns
     - ff_hot at −20 C
     - extracted core and buffer
   * - The same with the bias reference at 11 uA (``double_fall_mid_bias``)
     - ≥ 130 ns
     - 158.8 ns
     - ff_hot
     - extracted core and buffer
   * - SMP fall end after the strobe (``double_fall_end``)
     - ≤ 196 ns
     - 185.8 ns
     - ss_cold
     - extracted core and buffer
   * - SMP fall end, high capacitance at 5.5 V (``double_fall_end_high_cap``)
     - ≤ 196 ns
     - 182.8 ns
     - ss_cold at 5.5 V
     - extracted core and buffer
   * - SMP fall end with the bias reference at 9 uA (``double_fall_end_bias``)
     - ≤ 196 ns
     - 193.7 ns
     - ss_cold
     - extracted core and buffer
   * - RPV after trim, every write case (``double_rpv``)
     - 99 to 101 %
     - 99.545 %
     - tt
     - extracted core and buffer
   * - The same with the bias reference at 9 and 11 uA (``double_rpv_bias_low``, ``double_rpv_bias_high``)
     - 99 to 101 %
     - 100.30 %
     - ff_hot, 11 uA
     - extracted core and buffer
   * - Pedestal at 1.65 V, single-mode code (``double_pedestal``)
     - ±2 mV
     - +0.767 mV
     - fs_hot
     - extracted core and buffer
   * - Power at 5.0 V, one sample a line (``double_power``)
     - ≤ 1.2 mW
     - 0.964 mW
     - tt
     - extracted core and buffer
   * - The same with the bias reference at 11 uA (``double_power_bias``)
     - ≤ 1.2 mW
     - 1.058 mW
     - tt
     - extracted core and buffer
   * - Model RPV less transistor RPV (``double_model_agreement``)
     - ±0.2 points
     - −0.0137 points
     - ff_hot
     - model against extracted core and buffer

In double mode the column model settles its hold node together with a neighbour hold that
starts at b when the neighbour's pulse rises. The mean of the two settles with
τ = (2 R_s + R_on)·C_H and half their difference with R_on·C_H, and the turn-off terms are those
of single mode. The double-mode pulse (``double_smp_delay``, ``double_smp_width``) comes from one
hold run in double mode at 1.65 V at the same corner, 173.2 ns at tt. The planted fault
``pulse_gate_on_inverted_select`` takes the one-shot gate's mode input from the inverted select.
In double mode SMP then ends with the strobe, 100.9 to 101.1 ns after its rise, and the row
``double_fall_mid`` fails at every corner.

The pulse budget of the mode, equation 2 of the sampling switch procedure, is checked with
nominal edges and measured spreads, as the paper writes it. ``make search-double`` takes t_r,
t_w and t_f at tt with 10 uA (1.199, 173.2 and 0.304 ns) and each ε as the largest relative
distance from nominal over the five corners and the seven crossings, each at 9, 10 and 11 uA.
ε_r is 0.304 (ss_hot at 9 uA), ε_w 0.112 (ss_cold at 9 uA) and ε_f 0.343 (ss_hot), and ε_T is
the budget's 0.02, since the testbench's T has no spread. The left side is 194.6 ns against
2T(1 − ε_T) = 196 ns, so the budget is met (``runs/search_double.csv``, run of 2026-12-25, on
the extracted core and buffer). Over the same 36 conditions the 50 % fall is 158.8 ns at the
earliest and the fall end 193.7 ns at the latest. The same record runs the built switch with the
next column's switch and hold on the bus at each corner's built edges, and at ss_cold with 9 uA
and ff_hot with 11 uA. Every case stays inside the search's 0.55 % band, with 0.297 points left
at the least (ff_hot, 0.8 V). The target exits 0 when the band and the window hold.

Bias reference
--------------

The bias reference is specified as 10 uA ±10 %. Every bias current of the column is a copy of
it, so the delay's pulse goes as 1/I_bias and the buffer's currents follow it. Rows of the
project's own hold each end where it is worst. A low reference gives the longest pulse and the
slowest buffer, so it is held at ss_cold. A high reference gives the shortest pulse and the most
power, so it is held at ff_hot and, for power, at tt. The buffer's settling and phase margin are
held at every corner with 9 uA, where both are worst (the phase margin at ff_hot is 66.2° there
against 67.8° with 11 uA, from ``signoff sim`` of ``loop`` at both ends while designing).

.. list-table:: Rows at the ends of the bias reference (sign-off run of CI at commit e85d1d0, 2026-12-25)
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Corner
     - Source
   * - SMP fall end, 9 uA (``sample_end_bias``)
     - ≤ 98 ns
     - 92.8 ns
     - ss_cold
     - extracted core and buffer
   * - RPV after trim, every write case, 9 uA (``rpv_bias_low``)
     - 99 to 101 %
     - 99.97 to 100.27 %
     - ss_cold
     - extracted core and buffer
   * - RPV after trim, every write case, 11 uA (``rpv_bias_high``)
     - 99 to 101 %
     - 99.70 to 100.30 %
     - ff_hot
     - extracted core and buffer
   * - Buffer error 2 us after a 0.8 to 2.8 V step, 9 uA (``settle_bias``)
     - ≤ 5 mV
     - under 0.0001 mV
     - every corner
     - extracted buffer
   * - Buffer phase margin into the 20 pF line, 9 uA (``phase_margin_bias``)
     - ≥ 55°
     - 66.2°
     - ff_hot, 9 uA
     - extracted buffer
   * - Power at 5.0 V, one sample a line, 11 uA (``power_bias``)
     - ≤ 1.2 mW
     - 1.00 mW
     - tt
     - extracted core and buffer

The rows of double mode at the ends are in the Double sampling section above. Single mode's
sample end at ss_cold with 9 uA is 92.8 ns, and the double-mode fall end is T plus that delay
plus about 1 ns, 193.7 ns, so the single-mode delay bounds both modes. The pulse's own mismatch is
not held by a row at that corner, and a column far out in its spread can keep its switch closed
past the 100 ns video interval as the next pixel arrives, so that its RPV falls outside
100 ± 1 % (Limitations; design notes, "Pulse mismatch at the long end").

Characteristics
---------------

.. list-table:: Sign-off run of CI at commit e85d1d0, 2026-12-25, worst over the five corners
   :header-rows: 1

   * - Parameter
     - Limit
     - Worst
     - Corner
     - Source
   * - RPV after trim, typical corner alone, both next levels
     - 99 to 101 %
     - 99.54 %
     - tt
     - extracted core and buffer
   * - RPV after trim, 0.8 to 2.8 V, both feeding directions, both next levels
     - 99 to 101 %
     - 99.54 %
     - tt
     - extracted core and buffer
   * - RPV after trim within 100 ± 0.5 % (stretch)
     - 99.5 to 100.5 %
     - 99.54 %
     - tt
     - extracted core and buffer
   * - Pedestal after trim at 1.65 V
     - ±2 mV
     - 0.79 mV
     - fs_hot
     - extracted core and buffer
   * - SMP fall against SMPB rise, 50 % points
     - ±150 ps
     - −29.8 ps
     - sf_hot
     - extracted core and buffer
   * - SMP fall time, 90 to 10 %
     - ≤ 2 ns
     - 0.40 ns
     - fs_hot
     - extracted core and buffer
   * - SMP fall time, core alone driven by the sampling buffer (core's own sign-off)
     - ≤ 2 ns
     - 0.40 ns
     - fs_hot
     - extracted core
   * - Finger gate rise against SMPB rise, codes 7 and 8 (project row)
     - ±150 ps
     - +59.6 ps
     - fs_hot
     - extracted core and buffer
   * - Trim step at 1.65 V, 5.0 V and 27 C, all 16 codes (project row)
     - 0.2 to 1.0 mV
     - 0.80 mV (least 0.49 mV)
     - ff_hot
     - extracted core and buffer
   * - Hold move for a 2 V video step with the switch open (project row)
     - ±0.2 mV
     - −0.036 mV
     - ff_hot
     - extracted core and buffer
   * - Hold to video coupling, extracted (stretch)
     - ≤ 0.1 fF
     - 0.016 fF
     - every corner
     - extracted core and buffer
   * - SMP fall end after the strobe
     - ≤ 98 ns
     - 85.0 ns
     - ss_cold
     - extracted core and buffer
   * - SMP fall end, high capacitance at 5.5 V
     - ≤ 98 ns
     - 82.0 ns
     - ss_cold at 5.5 V
     - extracted core and buffer
   * - Sampling pulse width t_w (stretch, reported)
     - none
     - 61.5 to 83.8 ns
     - ff_hot to ss_cold
     - extracted core and buffer
   * - Pedestal at code 8, before trim (stretch, reported)
     - none
     - 0.32 to 1.37 mV
     - ss_cold to fs_hot
     - extracted core and buffer
   * - Switch trim code (stretch, reported)
     - none
     - 7, 8 at ss_cold and sf_hot
     - every corner
     - extracted core and buffer
   * - Offset code (stretch, reported)
     - none
     - 15 at tt and fs_hot, 16 elsewhere
     - every corner
     - extracted core and buffer
   * - Line less video in track at 1.65 V after the offset trim (stretch, reported)
     - none
     - −1.11 to +1.25 mV
     - tt, ss_cold
     - extracted core and buffer
   * - Buffer error 2 us after a 0.8 to 2.8 V step into 20 pF
     - ≤ 5 mV
     - under 0.0001 mV
     - every corner
     - extracted buffer
   * - Buffer error 2 us after the step, buffer alone (buffer's own sign-off, row ``settle_drawn``)
     - ≤ 5 mV
     - under 0.0001 mV
     - every corner
     - extracted buffer
   * - Line within 5 mV after a 0.8 to 2.8 V step and back (stretch)
     - ≤ 2 us
     - 0.98 us
     - ff_hot
     - extracted buffer
   * - Buffer phase margin into the 20 pF line
     - ≥ 55°
     - 67.1°
     - ff_hot
     - extracted buffer
   * - Buffer phase margin at offset codes 0 and 31 (project row)
     - ≥ 55°
     - 69.9°
     - ff_hot
     - extracted buffer
   * - Offset trim span, code 0 to 31, against the same process at 27 C and 5.0 V (stretch)
     - ±2.5 %
     - +1.09 %
     - fs_hot
     - extracted buffer
   * - Offset trim span at −20 and 85 C against 27 C (stretch)
     - ±2.5 %
     - −0.80 %
     - tt at −20 C
     - extracted buffer
   * - Offset trim span at 4.5 and 5.5 V against 5.0 V (stretch)
     - ±2.5 %
     - +0.42 %
     - tt at 4.5 V
     - extracted buffer
   * - Power at 5.0 V, one sample a line, bias reference included
     - ≤ 1.2 mW
     - 0.91 mW
     - tt
     - extracted core and buffer
   * - Line noise, rms, estimate from .noise plus kT/C (stretch, reported)
     - none
     - 129.2 uV (115.8 uV at ss_cold)
     - tt
     - extracted buffer
   * - Model RPV less transistor RPV, twenty writes a corner
     - ±0.2 points
     - −0.0120 points
     - ff_hot
     - model against extracted core and buffer
   * - Model RPV after trim, 0.8 to 2.8 V, both directions, both next levels (project row)
     - 99 to 101 %
     - 99.53 %
     - tt
     - model

Stretch rows are printed by the sign-off and gate nothing; every stretch row with a limit is met.
The rows of double mode are in the Double sampling section above, and the mismatch rows in the
Mismatch section below. In the column's rows the core and the
output buffer are both extracted (Magic, capacitance only), and the bias, pulse shaper and
sampling buffer are schematics. The rows marked extracted buffer run the buffer alone with the
bias cell. The core alone, driven by the sampling buffer, gives an SMP fall of 0.30 to 0.40 ns
in the core's own sign-off. The pixel write sweep at every
corner (``make sweep``, run of 2026-12-25, extracted core and buffer) gives RPV from 99.538 %
(tt, minus write at 0.8 V, bus left at the target) to 100.311 % (sf_hot, plus write at 2.8 V,
bus left at the target), on both next levels. No write moves by more than 0.0044 points
between them. Plus writes read higher than minus writes by 0.08 to 0.21 points, which is the
charge that the buffer's input pair draws from the isolated hold node while it is still
slewing. The lowest writes are at tt and fs_hot, where the offset trim chooses code 15 and
leaves −1.11 and −0.94 mV, half a step, on a part without mismatch. The design notes read the
worst write's waveforms on the two extracted blocks.

.. image:: figures/rpv.png

Mismatch
--------

The specification holds RPV without mismatch. A column's random offset still shows on a panel
as a vertical line, so rows of the project's own run the kit's mismatch models at tt with fixed
seeds (sample n takes seed n). The trimmed offset and RPV over mismatch gate CI, and the others
are printed.

.. list-table:: Mismatch at tt (sign-off run of CI at commit e85d1d0, 2026-12-25)
   :header-rows: 1

   * - Figure
     - Samples
     - Result
     - Netlist
   * - SMP fall against SMPB rise (row smp_skew_mismatch, ±150 ps)
     - 20
     - −12.5 to −7.8 ps
     - extracted core and buffer
   * - Pedestal after trim (row pedestal_mismatch, ±2 mV)
     - 20
     - −0.24 to −0.17 mV
     - extracted core and buffer
   * - Output buffer input-referred offset at 1.65 V, code 16 (row buffer_offset)
     - 20
     - σ 9.82 mV (σ 9.66 mV over 60 samples of seed 7 on the schematic, a run made while designing)
     - extracted buffer
   * - Line less video in track at 1.65 V, offset code 16 (row offset_untrimmed_mismatch)
     - 20
     - σ 14.51 mV
     - extracted core and buffer
   * - Offset code chosen at test (row offset_code_mismatch)
     - 20
     - 3 to 28
     - extracted core and buffer
   * - Line less video in track at 0.8, 1.65 and 2.8 V after both trims (row offset_trimmed, ±2.6 mV)
     - 20
     - −1.15 to +1.21 mV in all 60 readings
     - extracted core and buffer
   * - The same at −20 and 85 C, codes found at 27 C and 5.0 V (row offset_trimmed_temperature, ±2.6 mV, stretch)
     - 20
     - −1.23 to +1.28 mV in all 120 readings
     - extracted core and buffer
   * - RPV after both trims, both next levels (row rpv_mismatch, 99 to 101 %)
     - 10
     - 99.55 to 100.26 %, every sample inside
     - extracted core and buffer

The offset bench holds the buffer alone in unity gain with its bias cell and a 20 pF line at a
1.65 V input. Without mismatch it is +1.24 mV at code 16 at tt, half a step, since the codes' centre
sits between codes 15 and 16. The trimmed-offset bench runs both
trims at test on each sample and then reads the line against the video in track at the ends and
the middle of the range. The limit of ±2.6 mV is a third of one 8-bit grey step of the 2 V
range (7.8 mV), so 3σ of what the trim leaves stays under one step at every level.

.. image:: figures/offset.png

The figure is made by ``make plots`` from ``make offset-samples`` (``runs/offset_samples.csv``,
run of 2026-12-25, tt, seeds 1 to 20, extracted core and buffer), which repeats the
trimmed-offset bench's steps on the same seeds. Before trim the offset spans −29.05 to
+29.76 mV (σ 14.50 to 14.53 mV at each level), and no sample moves by more than 0.08 mV from its
1.65 V offset at 0.8 or 2.8 V. After trim it spans −1.15 to +1.21 mV (σ 0.78 to 0.80 mV at each
level), no sample moves by more than 0.19 mV from its 1.65 V offset, and the offset codes run
from 3 to 28. The switch trim keeps code 7 in every sample, because its differential read does
not see the offset. The column's 20 seeds give σ 14.51 mV, and the buffer alone gives σ 9.82 mV
over the same seeds, a different draw, since the column holds more devices. The draws moved
again when the re-timed pulse shaper, which comes before the buffer in the netlist, went from
30 to 39 devices, so these are not the samples of earlier records (σ 10.33 mV on the
previous draw). Three of the 20 samples sit near ±29 mV, which is what raises σ. The largest
offset of the 20, +29.7 mV, is inside the trim's range of ±34.4 mV.

The trimmed-offset bench also runs at −20 and 85 C with the codes found at 27 C and 5.0 V (row
``offset_trimmed_temperature``, ±2.6 mV). Over the same 20 samples it reads −1.23 to +1.28 mV
at −20 and 85 C in the sign-off run of CI at commit e85d1d0, on the extracted core and buffer.

Crossings
---------

``make crossings`` runs the edges benches of both modes and the step, loop and trim benches once at the crossings of the
supply and temperature ranges that the five corners leave out, and holds every printed figure
to the rows that apply at every corner. Rows tied to named corners or to mismatch samples are
not judged there. The crossings are ss and ff at 4.5 V and 85 C, ff at 5.5 V and −20 C, sf and
fs at 4.5 V and −20 C, ss_cold with low R and C, and ff_hot with high R and C. The run of
2026-12-25 (``runs/crossings.csv``, extracted core and buffer, 275 s with three benches at
once, on the pulse shaper with the double pin) meets every row.

.. list-table:: Worst over the seven crossings
   :header-rows: 1

   * - Figure
     - Limit
     - Worst
     - Crossing
   * - SMP fall against SMPB rise
     - ±150 ps
     - −38.5 ps
     - sf at 4.5 V, −20 C
   * - Finger gate against SMPB, codes 7 and 8
     - ±150 ps
     - +67.9 ps
     - ss at 4.5 V, 85 C
   * - SMP fall time, 90 to 10 %
     - ≤ 2 ns
     - 0.41 ns
     - ss at 4.5 V, 85 C
   * - SMP fall end after the strobe
     - ≤ 98 ns
     - 79.5 ns
     - ff_hot with high R and C
   * - SMP 50 % fall after the strobe, double mode
     - ≥ 130 ns
     - 148.7 ns
     - ss_cold with low R and C
   * - SMP fall end after the strobe, double mode
     - ≤ 196 ns
     - 177.3 ns
     - ff_hot with high R and C
   * - Pedestal after trim at 1.65 V
     - ±2 mV
     - +0.82 mV
     - ss at 4.5 V, 85 C
   * - Buffer error 2 us after a step
     - ≤ 5 mV
     - under 0.0001 mV
     - every crossing
   * - Buffer phase margin into the 20 pF line
     - ≥ 55°
     - 71.5°
     - ss_cold with low R and C
   * - Buffer phase margin at offset codes 0 and 31
     - ≥ 55°
     - 73.5°
     - ff at 4.5 V, 85 C

On the extracted core and buffer the pedestal at code 8 is 0.02 to 1.07 mV, the trim picks
switch code 7 or 8 and offset code 15 or 16 at every crossing, and the trimmed offset is within
−1.02 to +1.24 mV, half a step either way. Earlier runs of the same target, on the schematic core with
estimated wire loads before the core was drawn, and on the first drawing with the current-DAC
trim, also met every row.

Block figures
-------------

The pulse figures come from the edges bench, the settle times from the step bench, the loop
figures from the loop bench, and the slew, kick, feedthrough, R_on and C_H figures from the
model bench's block runs, all in the sign-off run of CI at commit 4f47545 (2026-12-25), with the
core and the output buffer extracted.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - sf_hot
     - fs_hot
   * - Pulse width t_w (ns), edges bench
     - 72.4
     - 84.0
     - 61.6
     - 69.7
     - 78.5
   * - Strobe to SMP at 90 % (ns), edges bench
     - 0.99
     - 1.02
     - 0.98
     - 1.19
     - 1.22
   * - SMP fall, 90 to 10 % (ns), edges bench
     - 0.30
     - 0.30
     - 0.32
     - 0.37
     - 0.39
   * - Finger gates g3 (code 8) and g0, g1, g2 (code 7) against SMPB (ps), edges bench
     - +21.9, −14.2, +5.5, +41.9
     - +21.8, −8.2, +17.8, +49.3
     - +21.8, −21.2, −9.8, +35.5
     - +28.0, −17.4, +12.6, +54.7
     - +36.8, −9.3, +18.7, +59.2
   * - Line within 5 mV after the step, up / down (us), step bench
     - 0.85 / 0.48
     - 0.86 / 0.55
     - 0.98 / 0.56
     - 0.89 / 0.50
     - 0.91 / 0.49
   * - Buffer unity-gain frequency (MHz), loop bench, line ladder
     - 1.81
     - 1.82
     - 1.88
     - 1.57
     - 1.59
   * - Buffer DC gain at 1.65 V (dB), loop bench
     - 89.5
     - 90.8
     - 86.9
     - 87.8
     - 87.3
   * - Phase margin at offset codes 0 / 31 (deg), loop bench, line ladder
     - 75.9 / 75.9
     - 81.3 / 81.3
     - 69.9 / 69.9
     - 74.0 / 74.0
     - 73.6 / 73.6
   * - Buffer slew up / down (V/us), model bench
     - 3.9 / 5.8
     - 3.9 / 5.5
     - 3.9 / 6.9
     - 3.7 / 5.5
     - 3.6 / 5.6
   * - Buffer input kick after a 2 V step, plus / minus (mV), model bench
     - 2.69 / −1.13
     - 2.23 / −0.95
     - 3.38 / −1.47
     - 2.87 / −1.28
     - 2.86 / −1.26
   * - Line noise, rms: buffer / kT/C / total (uV), noise bench
     - 112.0 / 64.4 / 129.2
     - 101.5 / 55.8 / 115.8
     - not run
     - not run
     - not run

The noise figures are an estimate: ngspice has no periodic noise analysis, so the buffer's
noise comes from ``.noise`` at the line's far end from 1 Hz to 1 GHz and the hold node's from
its kT/C, sampled at turn-off and carried to the line at unity gain.

.. image:: figures/step.png

.. image:: figures/loop.png

Both figures are made by ``make plots`` (run of 2026-12-25) from the step and loop benches'
circuits at the five corners, with the buffer extracted. The loop bench's line-ladder case
crosses unity gain at 1.57 to 1.88 MHz with 69.8 to 81.3° of margin. The phase-margin row takes
the worse of that case and a lumped 20 pF load, 67.1° at ff_hot.

Column model
------------

``model/column.sv`` is a real-number model of the column for chip simulation in Icarus
(``iverilog -g2012``). It follows the circuit's equations on a fixed 0.5 ns step:

- SMP is high from ``smp_delay`` after the strobe's rise for ``smp_width``, and while ``track``
  is high.
- While SMP is high the hold node settles toward the video with τ = (R_source + R_on(video))·C_H.
- When SMP falls the hold node takes the pedestal ΔV(video, code) and a turn-off term of the
  step that the sample made. The buffer's input kick for that step then arrives in proportion to
  how far the line has moved toward its new level.
- With SMP low, every move of the video moves the hold node by the feedthrough times that move.
- The line follows the hold node plus the buffer's offset, with one pole and a slew limit in
  each direction.

.. list-table:: Model ports
   :header-rows: 1

   * - Port
     - Type
     - Function
   * - video
     - input real
     - video bus, V
   * - clk
     - input logic
     - column strobe
   * - track
     - input logic
     - holds SMP high, for production trim
   * - trim[3:0]
     - input logic
     - trim code
   * - line
     - output real
     - column line, V

The module parameter ``SOURCE_OHMS`` (1000 by default) is the video driver's resistance. The
parameter file is named by the plusarg ``+params=FILE`` and is read at time zero. It holds the
scalars ``c_hold``, ``smp_delay``, ``smp_width``, ``feedthrough``, ``slew_rise``, ``slew_fall``
and ``tau_line`` and the tables ``ron`` (video, ohm), ``pedestal`` (code, video, V), ``step``
(step, turn-off V, kick V) and ``offset`` (input, V), in SI units, one record a line. Tables are
interpolated linearly and held at their ends. A missing file, an unknown keyword, a garbled
number, a missing scalar or table, or a trim code without pedestal rows stops the simulation
with ``$fatal`` and a non-zero exit. ``model/column_tb.sv`` is the testbench of the model bench
and the sweep. To place the model in a chip simulation, instantiate ``column`` once per column,
compile it with the chip's testbench, and pass the parameter file of the wanted corner, which
``python3 -m thrensa.model_bench`` writes as ``model_parameters.txt`` in its run folder.

The parameters come from block runs that the model bench makes at each corner on the column's
own netlists (extracted core and output buffer, the other blocks as schematics):

- The core and output buffer, driven by their own sampling path into the 20 pF line, at every
  write level from itself and at each write with a step. The switch opens while the buffer
  slews, as in a pixel write. These give the pedestal, the turn-off term, the kick, the
  feedthrough and the pulse timing.
- The core in track at DC, with 1 uA drawn from the hold node, for R_on, and the isolated hold
  node at 10 MHz for C_H.
- The output buffer alone, with its bias cell and the line, for its offset at DC, its slew
  rates (20 to 80 % of a 2 V step) and its pole (10 to 90 % of a 20 mV step).

The bench first trims the column at test and passes both codes to the block runs and to the
model, so the buffer's offset in the model is the one at the trimmed offset code. It then runs
the twenty transistor writes of the write bench itself, each with the next level at the far end
and at the target, and prints ``rpv_delta_pts``, the model's RPV less the transistors', for each
of them.

.. list-table:: Model against transistors (sign-off run of CI at commit e85d1d0, 2026-12-25, extracted core and buffer, twenty writes a corner)
   :header-rows: 1

   * - Corner
     - Code
     - Transistor RPV (%)
     - Model RPV (%)
     - Model less transistors (points)
   * - tt
     - 7
     - 99.54 to 100.18
     - 99.53 to 100.18
     - −0.009 to −0.001
   * - ss_cold
     - 8
     - 99.97 to 100.27
     - 99.96 to 100.27
     - −0.008 to −0.000
   * - ff_hot
     - 7
     - 99.70 to 100.30
     - 99.69 to 100.30
     - −0.012 to −0.001
   * - sf_hot
     - 8
     - 99.87 to 100.31
     - 99.86 to 100.31
     - −0.008 to −0.001
   * - fs_hot
     - 7
     - 99.62 to 100.24
     - 99.61 to 100.24
     - −0.008 to −0.001

The row ``model_agreement`` holds the difference within ±0.2 points at every corner, and the
rows ``model_rpv`` and ``model_rpv_typical`` (tt alone) hold the model's own RPV within 99 to
101 %. The planted fault
``mirror_output_half_width`` draws the buffer's mirror output at half width, in the schematic
and so in the layout. It gives the buffer an offset of −193 to −217 mV at code 16 over the
corners, and code 31 still leaves −155 to −181 mV (``buffer_codes.measure`` at codes 16 and 31 on
a copy with the patch applied, extracted core and buffer, 2026-12-25). The block runs hand what
remains to the model, and the model's RPV fails, at 76.27 to 94.84 % over the five corners in
the sign-off run of CI at commit 3e2935f. The fault is now aimed at ``model_rpv_typical``, which
reruns the model bench at tt alone, and fails it at 79.24 to 94.64 % in the run at commit
e85d1d0.

.. list-table:: Model parameters from the block runs of the same run
   :header-rows: 1

   * - Parameter
     - tt
     - ss_cold
     - ff_hot
     - sf_hot
     - fs_hot
   * - C_H (pF)
     - 1.023
     - 1.147
     - 0.905
     - 1.023
     - 1.023
   * - R_on at 0.8 / 1.6 / 2.8 V (kohm)
     - 1.25 / 1.43 / 1.46
     - 1.22 / 1.52 / 1.88
     - 1.34 / 1.42 / 1.33
     - 1.56 / 1.84 / 1.97
     - 1.70 / 1.87 / 2.29
   * - Pedestal at 0.8 / 1.65 / 2.8 V, trimmed code (mV)
     - −1.53 / −0.28 / +3.48
     - −0.59 / +0.28 / +4.15
     - −1.97 / −0.24 / +3.93
     - −0.89 / +0.46 / +4.71
     - −1.04 / +0.75 / +4.81
   * - Feedthrough (mV/V)
     - 0.0147
     - 0.0138
     - 0.0154
     - 0.0145
     - 0.0144
   * - Kick after a 2 V step, plus / minus (mV)
     - 2.69 / −1.13
     - 2.23 / −0.95
     - 3.38 / −1.47
     - 2.87 / −1.28
     - 2.86 / −1.26
   * - Buffer offset at 0.8 / 1.6 / 2.8 V, trimmed offset code (mV)
     - −1.07 / −1.11 / −1.14
     - +1.27 / +1.25 / +1.28
     - +1.01 / +1.00 / +1.02
     - +1.09 / +1.07 / +1.09
     - −0.79 / −0.93 / −1.00
   * - Slew up / down (V/us)
     - 3.9 / 5.8
     - 3.9 / 5.5
     - 3.9 / 6.9
     - 3.7 / 5.5
     - 3.6 / 5.6
   * - Line pole τ (ns)
     - 69
     - 75
     - 61
     - 77
     - 76
   * - t_w (ns)
     - 72.3
     - 83.8
     - 61.5
     - 69.6
     - 78.3

The pedestal in this table is read on the hold node 5 ns after SMP falls, before the video
moves. The trim reads the line after the video has moved 1.15 V, which with the shielded row
adds under 0.02 mV, so at 1.65 V it nulls this pedestal nearly alone, to within the switch
code's step. The turn-off term is within −52 to +65 uV at every corner.

The hold runs are taken at the write bench's five video levels, so at those points the model
checks how the error is split and how the buffer's part is modelled. Between the levels the
model interpolates. ``make model-sweep`` (``runs/model_between.csv``, run of 2026-12-25, 2486 s
with eight runs at once, extracted core and buffer) also compares it with transistor writes at
1.0, 1.45, 1.9 and 2.5 V, both directions, both next levels and every corner. There the model
is within −0.0099 to +0.0067 points of the transistors.

.. image:: figures/model.png

The model figure shows the model's RPV from ``make model-sweep`` (``runs/model_sweep.csv``, run
of 2026-12-25, video in 10 mV steps, parameters from block runs at each corner) at the trimmed
code, with the next level at the far end and at the target, and the write bench's transistor
points from ``make sweep`` (``runs/write.csv``, extracted core and buffer). Over the whole range
the model gives 99.532 % (tt, minus write at 0.8 V, bus left at the target) to 100.310 % (sf_hot,
plus write at 2.8 V, bus left at the target). With the next level at the far end the next pixel's level jumps from 2.8 to
0.8 V at 1.8 V; with 0.016 fF from hold to video that moves the held level by a few tens of uV,
so the step that the first drawing showed there is gone.

.. image:: figures/model_codes.png

The second figure shows the model at every code at tt, with the next level at the far end. One
code moves RPV at 1.65 V by about 0.04 points, and codes 0 and 15 reach 99.0 % and 100.3 % at
0.8 V.

Layout
------

The core is drawn by ``layout/core.py`` (``make layout``) and is 28.9 by 45.2 um (1306 um²,
figure ``core.area_um2`` of the core's sign-off). The 1 pF MIM plate takes the top half. The
switch row sits under it, with the NMOS beside the PMOS row, the units of each finger placed
symmetric about the base PMOS and a dummy unit at each end. The hold strap runs between the row
and the plate. The video bus, the finger lines g0 to g3 and the SMPB and SMP pair run on the
far side of the row, and the last stage, keepers and finger NANDs sit in one row at the bottom.
The PMOS row has an n-well guard ring on vdd, the NMOS a substrate ring on vss, and the MIM's
bottom plate is on vss.

.. image:: figures/core.png

The picture is made from the GDS by ``layout/picture.py`` (``make picture``). The core's ports
are labelled on met1 in the top cell: a, b, trim0 to trim3, video, hold, vdd and vss. The
extracted coupling of the hold net to each line is in the design notes.

The output buffer is drawn by ``layout/output_buffer.py`` and is 141.5 by 130.4 um (18461 um²,
figure ``output_buffer.area_um2`` of the buffer's sign-off). The offset-trim ladder and its
selector take the bottom, the input stage sits above them with the mirror row under the
cross-quad and the auxiliary pair, and the tail rows are above the input stage. The second
stage and its four MIM plates take the right side. The input pair is a cross-quad of 1.5/1 um
halves with dummies, the auxiliary pair one row of four strings beside it in the same n-well,
the mirror interdigitated with dummies, and the fourteen tail units two mirrored rows about
one centroid.

.. image:: figures/output_buffer.png

The buffer's ports are labelled in the top cell: inp (met1) and inn (met3) at the left edge,
vbn and vbp (met2) at the tail rows' left edge, offset0 to offset4 (met2) at the bottom edge,
out on the second stage's met2 strap, and vdd and vss on their met4 spines. inp is the hold
node. It runs down the middle of the gate channel between the quad's two rows, with vss lines
on both sides and a vss strip over its exit to the edge.

.. list-table:: Extracted coupling of inp (``signoff extract signoff/output_buffer.toml output_buffer``, 2026-12-25)
   :header-rows: 1

   * - To
     - fF
   * - inn, the line in the column
     - 0.053
   * - x
     - 0.042
   * - out
     - none extracted
   * - video
     - not in this layout
   * - In all, against 0.1 fF (0.2 mV for a 2 V line swing)
     - 0.094

The wire from the core's hold port to the buffer is in neither layout, and the column netlist
carries an estimated 4 fF to vss for it.

Limitations
-----------

- The model's pedestal and kick tables are taken at five video levels and at the trimmed code
  (the pedestal at every code in ``make model-sweep``). Between the levels it interpolates, and
  it takes the kick of a step at any code from the trimmed code's runs.
- The model has no mismatch, no noise and no supply dependence within a corner, and its buffer
  is one pole with a slew limit, so the line's overshoot at the driven end is not modelled.
- The offset trim is set at 5.0 V and 27 C, and its mismatch rows run at tt alone, at −20, 27
  and 85 C. Without mismatch the span from code 0 to code 31 at each corner's own conditions
  stays within 1.03 % of the same process at 27 C and 5.0 V, so a correction of 16 steps
  (about 37 mV) moves by at most about 0.4 mV there; the trimmed offset over mismatch at the
  other corners is not run. Across processes the step follows vref, 2.18 to 2.47 mV.
- The switch-width search (``make search``, ``runs/search.csv``) still writes with the next
  level at the far end only; the write bench, the sweep and the model take both next levels.
- The wire from the core's hold port to the buffer's inp is an estimate, 4 fF to vss, because
  the column above the two drawn blocks is not drawn.
- The column's noise is an estimate from ``.noise`` of the buffer and the kT/C of the hold
  node, not a transient or periodic analysis.
- In double mode the switch keeps the code trimmed in single mode, and no trim is made in the
  mode. The mode's pulse budget is met with 1.4 ns to spare on measured spreads (see Double
  sampling).
- The delay's pulse has a mismatch σ of 3.8 ns at ss_cold with 9 uA, and its mismatch is run at
  tt alone. At that corner a column far out in the spread can end its pulse past the 100 ns
  video interval in single mode, where the switch still conducts as the next pixel arrives and
  that column's RPV falls outside 100 ± 1 %. In double mode nothing cuts the pulse short, so
  such a column ends it past 196 ns, and one far enough out past the 200 ns at which the next
  pixel arrives; no run holds that case in double mode. The specification holds RPV without
  mismatch, so none of its rows is missed (design notes, "Pulse mismatch at the long end").
- The three-column bench gives the two neighbours the middle column's codes and reads the middle
  column alone, and its double-mode rows run at the five corners, not at the crossings, where
  only the mode's pulse timing is run.
