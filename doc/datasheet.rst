Thrensa column sample-and-hold
==============================

Thrensa samples the video bus of an LCD source driver onto a 1 pF hold capacitor during its
column's 100 ns video interval, holds the sample for the rest of the 2.5 us line, and drives the
20 pF column line through a unity-gain buffer. It is built in SKY130 on g5v0d10v5 devices and
runs from one 5.0 V ±10 % supply from −20 to 85 C.

Every figure here is from the schematic netlists with estimated wire loads, without mismatch
unless stated. The core is not drawn yet, so no figure is from an extracted layout.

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
     - column strobe, rises at the start of the video interval, 100 ns wide, once a line
   * - track
     - input
     - 0 / vdd
     - holds the switch on, for production trim only
   * - trim0 to trim3
     - input
     - 0 / vdd, static
     - trim code, trim0 the least significant bit; code 8 is the design point
   * - ibias
     - input
     - 10 uA into the pin
     - bias reference, sunk by an NMOS diode
   * - line
     - output
     - 0.8 to 2.8 V
     - column line, 20 pF

Operation
---------

The strobe's rising edge starts a current-starved one-shot, which sets the sampling pulse width
t_w. The ramp capacitor is charged from a 10 uA copy of the bias reference and detected by an
NMOS whose trip point is its own gate-source voltage, so t_w does not follow the supply. Two
tapered inverter chains and a last stage with weak cross-coupled inverters give SMP and SMPB,
and each trim finger's gate is driven by a NAND of the SMPB-phase signal and its trim bit, so
an enabled finger switches with the base PMOS and a disabled one stays off.

The switch is an NMOS of 1.57/0.5 um in parallel with a base PMOS of 0.57/0.5 um and fingers
of 1, 2, 4 and 8 unit PMOS of 0.42/0.5 um. At code 8 the PMOS totals 3.93 um, on the width
relation W_p = 2.751·W_n − 0.393 um that cancels the injected charge at 1.65 V. The sizes come
from the bracketing search (``make search``, run of 2026-12-24, 134 s on 8 workers).

The buffer is a PMOS-input two-stage amplifier with a 4 pF Miller capacitor and a 4 kohm
nulling resistor, with 20 uA in the first stage and 100 uA in the second.

Production trim
---------------

The part is trimmed once, at test: video at 1.65 V, 5.0 V and 27 C. The line is read in track
(``track`` high) and again after the turn-off edge, and the difference is the pedestal. Four
steps set the code from the top bit down, keeping a bit while the pedestal stays negative, since
a negative pedestal calls for a wider PMOS. The code above (below, at 15) is then measured too,
and the code with the smaller pedestal is kept. One LSB moves the 1.65 V pedestal by about
0.5 mV at tt and 0.7 mV at ff_hot.

.. list-table:: Trim at every corner (``make trim``, run of 2026-12-24, schematic)
   :header-rows: 1

   * - Corner
     - Code
     - Pedestal at code 8 (mV)
     - Pedestal after trim (mV)
   * - tt (5.0 V, 27 C)
     - 8
     - −0.07
     - −0.07
   * - ss_cold (4.5 V, −20 C)
     - 8
     - 0.05
     - 0.05
   * - ff_hot (5.5 V, 85 C)
     - 8
     - −0.07
     - −0.07
   * - sf_hot (4.5 V, 85 C)
     - 9
     - 0.19
     - 0.67
   * - fs_hot (4.5 V, 85 C)
     - 7
     - 1.09
     - 0.51

Note that the code is found at 5.0 V and 27 C and then held at the corner's own supply and
temperature, so at sf_hot the trimmed pedestal is larger than the untrimmed one. It stays well
inside ±2 mV.

.. image:: figures/trim.png

Characteristics
---------------

.. list-table:: Sign-off run of 2026-12-24, schematic, worst over the five corners
   :header-rows: 1

   * - Parameter
     - Limit
     - Worst
     - Corner
   * - RPV after trim, 0.8 to 2.8 V, both feeding directions
     - 99 to 101 %
     - 99.55 %
     - ff_hot
   * - Pedestal after trim at 1.65 V
     - ±2 mV
     - 0.67 mV
     - sf_hot
   * - SMP fall against SMPB rise, 50 % points
     - ±150 ps
     - 20 ps
     - fs_hot
   * - SMP fall time, 90 to 10 %
     - ≤ 2 ns
     - 0.31 ns
     - fs_hot
   * - SMP fall end after the strobe
     - ≤ 98 ns
     - 84.3 ns
     - ss_cold
   * - Buffer error 2 us after a 0.8 to 2.8 V step into 20 pF
     - ≤ 5 mV
     - 0.0001 mV
     - tt
   * - Buffer phase margin into the 20 pF line
     - ≥ 55°
     - 73.6°
     - ff_hot
   * - Power at 5.0 V, one sample a line, bias reference included
     - ≤ 1.2 mW
     - 0.75 mW
     - tt

The pixel write sweep at every corner (``make sweep``, run of 2026-12-24) gives RPV from
99.55 % (ff_hot, minus write at 0.8 V) to 100.28 % (sf_hot, plus write at 2.8 V). Plus writes
read higher than minus writes by 0.1 to 0.15 points, which is the charge that the buffer's input
pair draws from the isolated hold node while it is still slewing.

.. image:: figures/rpv.png

Block figures
-------------

The pulse and loop figures come from the edges and loop benches (``signoff sim``, 2026-12-24,
schematic). The slew and input-kick figures come from block runs made during design, on the
schematic, with scratch decks that are not part of the project, in which an ideal switch
isolated the 1 pF input. They stand as estimates until the model's block runs replace them.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - sf_hot
     - fs_hot
   * - Pulse width t_w (ns), edges bench
     - 71.7
     - 83.5
     - 60.5
     - 68.9
     - 77.7
   * - Strobe to SMP at 90 % (ns), edges bench
     - 0.88
     - 0.91
     - 0.87
     - 1.04
     - 1.08
   * - Buffer unity-gain frequency (MHz), loop bench, line ladder
     - 1.77
     - 1.72
     - 1.81
     - 1.55
     - 1.57
   * - Buffer DC gain at 1.65 V (dB), loop bench
     - 90.1
     - 92.0
     - 87.4
     - 88.3
     - 88.0
   * - Buffer slew up / down (V/us), block run
     - 3.9 / 5.2
     - 3.9 / 4.6
     - 3.9 / 6.0
     - 3.8 / 5.1
     - 3.7 / 5.1
   * - Buffer input kick on 1 pF, plus / minus (mV), block run
     - 2.46 / −0.98
     - 1.89 / −0.78
     - 3.08 / −1.24
     - 2.58 / −1.09
     - 2.64 / −1.09

Limitations
-----------

- The core is not drawn. The rows that the specification sets on the extracted core are met on
  the schematic with estimated wire loads only.
- The behavioural model and its agreement row are not built.
- The crossings outside the five corners were run on the block benches during design, but are
  not yet a make target with a record.
