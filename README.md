# Thrensa

Thrensa is one column of an LCD source driver, a sample-and-hold hard macro in SKY130 on
g5v0d10v5 devices at 5.0 V ±10 %, from −20 to 85 C. A CMOS transmission gate samples the video
bus onto a 1 pF MIM hold capacitor during the column's 100 ns video interval, once per 2.5 us
line, and a unity-gain two-stage buffer drives the 20 pF column line. The switch PMOS is sized
against the NMOS so that their injected charges cancel at 1.65 V, and its width is trimmed in
production by four binary PMOS fingers. The buffer's random offset is trimmed at test too, before
the switch, by a 5-bit code: an auxiliary input pair, built of the main pair's finger, with its
gates across a resistor ladder, so that a trim set at 27 C holds from −20 to 85 C. The main figure is RPV, the held line
voltage over the video voltage, within 100 ± 1 % from 0.8 to 2.8 V at every corner. With the
`double` pin high the column samples in double mode: its switch closes one interval early, while
the bus still holds the previous column's pixel, and the pulses of adjacent columns overlap by
one interval. The mode's pulse ends one delay after the strobe's fall, so it holds over the bias
reference's ±10 % as the single mode does.

```
 clk ──► pulse_shaper ──smp_pre──► sampling_buffer ──a,b──► ┌──────────── core ────────────┐
 track ─►  (one-shot,            (two tapered chains)       │ last stage ─► SMP, SMPB,     │
 double ─► current-starved,                                 │   finger gates g0..g3        │
           from the strobe's fall in double)                │                              │
 ibias ─► bias ──vbn,vbp──► pulse_shaper, output_buffer     │ NMOS ∥ base PMOS ∥ 4 fingers │
 trim[3:0] ───────────────────────────────────────────────► │        └──► hold (1 pF MIM)  │
 video ───────────────────────────────────────────────────► └──────────────┬───────────────┘
                                                  output_buffer (PMOS pair, two-stage
 offset[4:0] ───────────────────────────────────► Miller, unity gain, offset trim) ──► line
```

| Pin | Direction | Level | Function |
|---|---|---|---|
| vdd, vss | supply | 5.0 V ±10 %, 0 V | the one supply |
| video | input | 0.8 to 2.8 V | video bus, driven from about 1 kohm |
| clk | input | 0 / vdd | column strobe, once a line, 100 ns wide: at the column's own video interval, or one interval early in double mode |
| track | input | 0 / vdd | holds the switch on, for production trim only |
| double | input | 0 / vdd, static | double sampling across adjacent columns when high |
| trim0 to trim3 | input | 0 / vdd, static | switch trim code, trim0 the least significant bit |
| offset0 to offset4 | input | 0 / vdd, static | buffer offset code, offset0 the least significant bit, 16 at mid-scale |
| ibias | input | 10 uA ±10 % into the pin | bias reference |
| line | output | 0.8 to 2.8 V | column line, 20 pF |

## Results

All figures come from the sign-off run of CI on 2026-12-25 at commit e85d1d0 (`bash .ci/run` on
a clean clone with an empty HOME and the distribution's `python3` first on PATH, `signoff run`
on `signoff/core.toml`, `signoff/output_buffer.toml` and `signoff/thrensa.toml`), after both
trims and without mismatch unless stated. The core and the output buffer are simulated as
extracted from their layouts (Magic, capacitance only), and the bias, pulse shaper and sampling
buffer as schematics. The rows marked extracted buffer run the buffer alone with its bias cell.
The model rows compare the real-number model in `model/column.sv`, with its parameters from
block runs at the same corner, with the transistor writes. Every RPV row takes each write twice,
with the next pixel's level on the video bus at the far end of the range and at the target. The
core's and the buffer's configurations (DRC clean in the KLayout deck and Magic's rules, LVS
match) and the column's all end SIGNOFF PASS, and every row below is met, the stretch rows
included. The extracted coupling of the buffer's inp (the hold node) to the line, out, x and
video is 0.094 fF in all, against the 0.1 fF that the error budget allows (datasheet, Layout).

| Row | Limit | Worst | Where | Source |
|---|---|---|---|---|
| RPV, typical corner | 99 to 101 % | 99.54 % | tt | extracted core and buffer |
| RPV, every corner | 99 to 101 % | 99.54 % | tt | extracted core and buffer |
| Pedestal after trim at 1.65 V | ±2 mV | 0.79 mV | fs_hot | extracted core and buffer |
| SMP fall against SMPB rise | ±150 ps | −29.8 ps | sf_hot | extracted core and buffer |
| SMP fall time, 90 to 10 % | ≤ 2 ns | 0.40 ns | fs_hot | extracted core and buffer |
| SMP fall time, core alone driven by the sampling buffer | ≤ 2 ns | 0.40 ns | fs_hot | extracted core |
| Buffer error 2 us after a 0.8 to 2.8 V step | ≤ 5 mV | under 0.0001 mV | every corner | extracted buffer |
| Buffer error 2 us after the step, buffer alone (its own sign-off) | ≤ 5 mV | under 0.0001 mV | every corner | extracted buffer |
| Buffer phase margin, 20 pF line | ≥ 55° | 67.1° | ff_hot | extracted buffer |
| Power at 5.0 V, one sample a line | ≤ 1.2 mW | 0.91 mW | tt | extracted core and buffer |
| Model RPV against the transistors | ±0.2 points | −0.0120 points | ff_hot | model against extracted core and buffer |
| Model RPV after trim (project row) | 99 to 101 % | 99.53 % | tt | model |
| Trim step at 1.65 V, all 16 codes (project row) | 0.2 to 1.0 mV | 0.80 mV | ff_hot | extracted core and buffer |
| Hold move for a 2 V video step with the switch open (project row) | ±0.2 mV | −0.036 mV | ff_hot | extracted core and buffer |
| Every enabled finger gate against SMPB, codes 7 and 8 (project row) | ±150 ps | +59.6 ps | fs_hot | extracted core and buffer |
| Buffer phase margin at offset codes 0 and 31 (project row) | ≥ 55° | 69.9° | ff_hot | extracted buffer |
| SMP fall end before the video moves (project row) | ≤ 98 ns | 85.0 ns | ss_cold | extracted core and buffer |
| SMP fall end, high capacitance at 5.5 V (project row) | ≤ 98 ns | 82.0 ns | ss_cold, 5.5 V | extracted core and buffer |
| Offset after trim, 0.8, 1.65 and 2.8 V, 20 mismatch samples (project row) | ±2.6 mV | +1.21 mV | tt | extracted core and buffer |
| RPV after both trims, 10 mismatch samples (project row) | 99 to 101 % | 99.55 % | tt | extracted core and buffer |
| RPV within 100 ± 0.5 % (stretch) | 99.5 to 100.5 % | 99.54 % | tt | extracted core and buffer |
| Hold to video coupling (stretch) | ≤ 0.1 fF | 0.016 fF | every corner | extracted core and buffer |
| Offset trim span against 27 C and 5.0 V, each corner's own conditions (stretch) | ±2.5 % | +1.09 % | fs_hot | extracted buffer |
| Offset trim span at −20 and 85 C (stretch) | ±2.5 % | −0.80 % | tt, −20 C | extracted buffer |
| Offset trim span at 4.5 and 5.5 V (stretch) | ±2.5 % | +0.42 % | tt, 4.5 V | extracted buffer |
| Offset after trim at −20 and 85 C, trimmed at 27 C, 20 mismatch samples (stretch) | ±2.6 mV | +1.28 mV | tt, 85 C | extracted core and buffer |
| Pedestal after trim, 20 mismatch samples (stretch) | ±2 mV | −0.24 mV | tt | extracted core and buffer |
| SMP skew, 20 mismatch samples (stretch) | ±150 ps | −12.5 ps | tt | extracted core and buffer |
| Settle time within 5 mV (stretch) | ≤ 2 us | 0.98 us | ff_hot | extracted buffer |
| Buffer offset at code 16, σ of 20 samples (printed) | none | 9.82 mV | tt | extracted buffer |
| Offset code chosen at test, 20 samples (printed) | none | 3 to 28 | tt | extracted core and buffer |
| Line noise, rms, estimate from .noise and kT/C (printed) | none | 129.2 uV | tt (115.8 uV at ss_cold) | extracted buffer |

Double mode has rows of the project's own, on the three-column bench (three columns on one
video bus, strobes 100 ns apart and 100 ns wide, the middle one read) and on the edges bench in
the mode. The datasheet's Double sampling section gives its timing diagram.

| Row, double mode | Limit | Worst | Where | Source |
|---|---|---|---|---|
| SMP 50 % fall after the strobe | ≥ 130 ns | 163.4 ns | ff_hot | extracted core and buffer |
| SMP 50 % fall at ff, 5.5 V, low C, −20 and 85 C | ≥ 130 ns | 161.8 ns | ff_hot, −20 C | extracted core and buffer |
| SMP fall end after the strobe | ≤ 196 ns | 185.8 ns | ss_cold | extracted core and buffer |
| SMP fall end, high capacitance at 5.5 V | ≤ 196 ns | 182.8 ns | ss_cold, 5.5 V | extracted core and buffer |
| RPV after trim, every write case | 99 to 101 % | 99.545 % | tt | extracted core and buffer |
| Pedestal at 1.65 V, single-mode code | ±2 mV | +0.767 mV | fs_hot | extracted core and buffer |
| Power at 5.0 V, one sample a line | ≤ 1.2 mW | 0.964 mW | tt | extracted core and buffer |
| Model RPV against the transistors | ±0.2 points | −0.0137 points | ff_hot | model against extracted core and buffer |

The bias reference is specified as 10 uA ±10 %. Rows of the project's own hold each end where it
is worst: the long pulse at ss_cold with 9 uA, the short pulse at ff_hot with 11 uA, the buffer's
settling and phase margin at every corner with 9 uA, where both are worst, and power at 11 uA.

| Row, bias reference at its ends | Limit | Worst | Where | Source |
|---|---|---|---|---|
| SMP fall end, 9 uA | ≤ 98 ns | 92.8 ns | ss_cold | extracted core and buffer |
| SMP fall end in double mode, 9 uA | ≤ 196 ns | 193.7 ns | ss_cold | extracted core and buffer |
| SMP 50 % fall in double mode, 11 uA | ≥ 130 ns | 158.8 ns | ff_hot | extracted core and buffer |
| RPV after trim, every write case, 9 uA | 99 to 101 % | 100.27 % (99.97 % at the least) | ss_cold | extracted core and buffer |
| RPV after trim, every write case, 11 uA | 99 to 101 % | 100.30 % (99.70 % at the least) | ff_hot | extracted core and buffer |
| RPV in double mode, every write case, 9 uA | 99 to 101 % | 100.27 % (99.97 % at the least) | ss_cold | extracted core and buffer |
| RPV in double mode, every write case, 11 uA | 99 to 101 % | 100.30 % (99.70 % at the least) | ff_hot | extracted core and buffer |
| Buffer error 2 us after the step, 9 uA | ≤ 5 mV | under 0.0001 mV | every corner | extracted buffer |
| Buffer phase margin, 9 uA | ≥ 55° | 66.2° | ff_hot | extracted buffer |
| Power at 5.0 V, 11 uA | ≤ 1.2 mW | 1.00 mW | tt | extracted core and buffer |
| Power in double mode at 5.0 V, 11 uA | ≤ 1.2 mW | 1.06 mW | tt | extracted core and buffer |

The sign-off tool labels every row of the column's configuration as met "on the schematic".
The core and buffer that it simulates are Magic's extractions all the same (the run's
`netlists/core.spice` and `netlists/output_buffer.spice`), so the Source column above is taken
from the run folders. This stands in `signoff/pending`. The open items are listed in
`signoff/pending`, which CI prints.

## Use

The tools are the SKY130A kit under `PDK_ROOT`, ngspice 45, Icarus Verilog (12 or 13) for the
model, Python 3.11 (matplotlib for `make plots`), and the sign-off tool `signoff`, which this
project needs and does not ship. Only a run whose last line reads SIGNOFF PASS is signed off.

Run the pixel write at the typical corner (trim at test, then the twenty writes). It needs nothing
but the tools above, on a clean clone:

    make write

Run the tests:

    make test

The Python packages (pytest and numpy, with matplotlib for `make plots` and klayout where
`PYTHON_EXE` is not set) go into a virtual environment in `build/venv`, made with `python3 -m venv`,
because a distribution's `python3` refuses `pip install` into itself (PEP 668). Where the venv
module has no ensurepip, as on Debian without its `python3-venv` package, the target installs
that package with apt first.

The search, trim and sweep runs simulate the core and the output buffer as drawn once
`layout/core.py` and `layout/output_buffer.py` exist. Each such run then draws both blocks once
(`make layout`), extracts each (`signoff extract signoff/core.toml core`, then
`signoff extract signoff/output_buffer.toml output_buffer`) and stops if any step fails. Until
the core is drawn they use its schematic with the wire loads estimated in
`cells/estimates/core_wires.spice`. The wire from the core's hold port to the buffer is in
neither layout, so `cells/column.spice` keeps an estimated load for it. The first line of each
record names the netlists it used.

Other targets:

| Target | What it does |
|---|---|
| `make search` | edges of the built sampling path, width relation and bracketing search of W_n, t_r and t_f, writes `runs/search.csv` |
| `make search-double` | the built switch in double mode with the next column on the bus, its RPV margin at every corner and at both ends of the bias reference, the SMP fall window, and equation 2 with each edge's spread measured over the corners and crossings at 9, 10 and 11 uA, writes `runs/search_double.csv` |
| `make trim` | production trim at every corner, offset code then switch code, writes `runs/trim.csv` |
| `make sweep` | pixel writes at every corner after trim, writes `runs/write.csv` |
| `make thresholds` | operating point of the switch devices, writes `runs/switch_thresholds.csv` |
| `make crossings` | edges (both modes), step, loop and trim benches at the seven crossings that the corners leave out, writes `runs/crossings.csv` |
| `make codes` | pedestal at 1.65 V under test conditions at every code and corner, writes `runs/codes.csv` |
| `make buffer-codes` | the output buffer's offset and the headroom of XMX and of the auxiliary stack's device on x at every offset code and corner, writes `runs/buffer_codes.csv` |
| `make offset-samples` | the column's offset at 0.8, 1.65 and 2.8 V before and after trim at test, over 20 fixed-seed mismatch samples at tt, writes `runs/offset_samples.csv` |
| `make model-sweep` | the column model at every corner and code, video in 10 mV steps, with its parameters from block runs, writes `runs/model_sweep.csv`; transistor writes between the model's table levels go into `runs/model_between.csv` (about 42 minutes with 8 runs at once) |
| `make plots` | datasheet plots in `doc/figures/` from the records, and the step, loop and turn-off runs it makes itself |
| `make layout` | draws the core with `layout/core.py` and the output buffer with `layout/output_buffer.py` into `build/gds/` |
| `make picture` | `doc/figures/core.png` and `doc/figures/output_buffer.png` from the drawn blocks |
| `make signoff` | the whole sign-off run of the column, as CI makes it |

CI (`.ci/run`) installs Icarus Verilog if it is missing and its Python packages into `build/venv`, runs `make test`, draws both blocks (`make layout`),
then runs `signoff run` on every configuration in `signoff/`, and prints `signoff/pending`. On 2026-12-25 it took 1467 s on 8
cores, from a clean clone with an empty HOME and Debian's `python3` 3.13 first on PATH (commit e85d1d0).

The files in `runs/` are generated by the scripts named in their first line and are committed
with them.

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | one SPICE subcircuit a block, and the `column` top level |
| `benches/` | ngspice decks for the edges, step, loop, offset, noise, feedthrough and power benches, in single and double mode |
| `model/` | the real-number SystemVerilog model of the column and its testbench |
| `thrensa/` | the search, production trim, the trim, write, double-mode and model benches, block runs, records and plots |
| `layout/` | the klayout.db scripts that draw the core and the output buffer, and the picture script |
| `signoff/` | sign-off configurations of the column, the core and the output buffer, their locked limits and the open items |
| `tests/` | pytest tests, their inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `doc/` | datasheet, design review and design notes |
