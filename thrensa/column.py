"""Column transients shared by the trim and write benches: stimulus, deck and figures."""

import os
import re
from pathlib import Path

from . import ngspice, trim

ROOT = Path(__file__).resolve().parent.parent
COLUMN = ROOT / "cells" / "column.spice"

LOW, HIGH = 0.8, 2.8          # video range, V
TRIM_VIDEO = 1.65             # steepest-luminance video level, V
TEST_VDD, TEST_TEMP = 5.0, 27  # trim is done once, at test
LINE = 2.5e-6                 # line period, s
INTERVAL = 100e-9             # video interval, s
EDGE = 1e-9                   # clk, track and video edges, s
# Each column run starts from an operating point that already holds the state before its first
# event, either the start level on the hold node or the switch in track, so the event comes soon.
LEAD = 0.1e-6
STROBE = LEAD                 # the target's strobe in a write
TRACK_END = LEAD              # track falls here in a trim run
START_TOLERANCE = 10e-6       # hold node at t = 0 against the write's start level, V
VIDEO_GAP = 10e-9             # video moves this long after track falls, once the switch is open
HOLD_READ = 1.0e-6            # line read this long after track falls
WINDOW = 20e-9                # averaging window of a line read
OFFSET_DWELL = 1.5e-6         # track at one video level until the line has settled to a few uV
# Largest time step of a column transient. 1 ns moved the ten writes at tt and ff_hot by at most
# 0.00025 points against 0.2 ns, in a third of the time. 2 ns moved the twenty two-line writes at
# tt, ff_hot and fs_hot by at most 10 uV against 1 ns (0.0004 points at 2.8 V), the pedestals by
# 1 uV and the model's hold runs at tt by 11 uV, in about 60 % of the time. On the one-line writes
# at tt it still moves them by at most 10 uV (0.00045 points), and the shorter trim runs by 2 uV.
# 5 ns against 2 ns moved the writes of one write bench at each of tt, ss_cold, ff_hot and fs_hot
# by at most 16 uV (0.0006 points) and the trim reads by 2 uV, in two thirds of the time.
STEP = "5n"
BIAS_REFERENCE = "10u"        # bias reference current into the ibias pin, A
# A SPICE number: mantissa, exponent, scale factor, then an optional unit of amperes.
SPICE_NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(?:meg|mil|[tgkmunpfa])?a?", re.I)


def bias_reference():
    """The bias reference current as a SPICE number, for a deck's .param ibias.

    signoff sets SIGNOFF_IBIAS for a row run at another level (the datasheet's 10 uA ±10 %); where
    it is unset the level is 10u. A value that is not a positive SPICE number raises.
    """
    text = os.environ.get("SIGNOFF_IBIAS")
    if text is None:
        return BIAS_REFERENCE
    value = text.strip()
    number = SPICE_NUMBER.fullmatch(value)
    if not number:
        raise ngspice.SimulationError(f"SIGNOFF_IBIAS='{text}' is not a SPICE number")
    if float(number[1]) <= 0:
        raise ngspice.SimulationError(f"SIGNOFF_IBIAS='{text}' is not a positive current")
    return value


def bias_parameter():
    """The .param line that gives the decks' bias reference sources their level, {ibias}."""
    return f".param ibias={bias_reference()}"


def line_ladder(prefix="line"):
    """The column line, a 10-section RC ladder of 20 pF and 2 kohm, driven at node prefix0."""
    return [f"R{prefix}{section} {prefix}{section} {prefix}{section + 1} 200\nC{prefix}{section} {prefix}{section + 1} 0 2p"
            for section in range(10)]


LINE_LADDER = line_ladder()


def far_end(volts):
    """The end of the video range farther from this sample."""
    return HIGH if volts < (LOW + HIGH) / 2 else LOW


# The next column's pixel on the bus after turn-off: the far end moves the bus by the most, and a
# level equal to the target (a horizontal edge in the picture) leaves the injection uncovered by
# feedthrough, which is the worse case where the two have opposite signs.
NEXT_LEVELS = {"far": "the far end", "target": "the target"}


def next_level(volts, following):
    """The video level after this sample's interval, for the next column."""
    if following == "far":
        return far_end(volts)
    if following == "target":
        return volts
    raise ValueError(f"unknown next level '{following}': give one of {', '.join(NEXT_LEVELS)}")


def test_header(header):
    """The corner's header moved to the test condition: same process, models and seed, 5.0 V and 27 C."""
    text, count = re.subn(r"(?mi)^\.temp\s+\S+\s*$", f".temp {TEST_TEMP}", header)
    text, found = re.subn(r"(?mi)^\.param\s+vdd\s*=\s*\S+\s*$", f".param vdd={TEST_VDD}", text)
    if count != 1 or found != 1:
        raise ngspice.SimulationError("the header has no single .temp and .param vdd line to move to the test condition")
    return text


def _pwl(points):
    return "PWL(" + " ".join(f"{time:.6g} {volts:.6g}" for time, volts in points) + ")"


def _video_steps(steps):
    """A PWL of the video bus from (time, level) changes, each with a 1 ns edge."""
    points, level = [(0, steps[0][1])], steps[0][1]
    for time, new in steps[1:]:
        points += [(time, level), (time + EDGE, new)]
        level = new
    return _pwl(points)


def code_pins(codes):
    """(.param lines, sources, pin names) of the static trim and offset codes, each pin through 1 kohm."""
    code, offset = codes
    pins = {"trim": trim.bits(code), "offset": trim.bits(offset, trim.OFFSET_BITS)}
    parameters = [".param " + " ".join(f"{name}bit{bit}={value}" for bit, value in enumerate(values))
                  for name, values in pins.items()]
    sources = [f"V{name}{bit} {name}{bit}_source 0 {{vdd*{name}bit{bit}}}\nR{name}{bit} {name}{bit}_source {name}{bit} 1k"
               for name, values in pins.items() for bit in range(len(values))]
    names = " ".join(f"{name}{bit}" for name, values in pins.items() for bit in range(len(values)))
    return parameters, sources, names


def _deck(title, header, netlist, codes, video, track, clk, stop, measures, step=STEP, double=False):
    parameters, sources, pin_names = code_pins(codes)
    lines = [
        f"* {title}",
        header.rstrip(),
        f".include {netlist}",
        f".include {COLUMN}",
        *parameters,
        "",
        "* supply and bias reference",
        "Vdd vdd 0 {vdd}",
        bias_parameter(),
        "Iref vdd ibias {ibias}",
        "",
        "* inputs through their source impedances",
        f"Vvideo video_source 0 {video}",
        "Rvideo video_source video 1k",
        f"Vclk clk_source 0 {clk}",
        "Rclk clk_source clk 100",
        f"Vtrack track_source 0 {track}",
        "Rtrack track_source track 100",
        f"Vdouble double_source 0 {'{vdd}' if double else 0}",
        "Rdouble double_source double 1k",
        *sources,
        "",
        "* line: 10-section RC ladder, 20 pF and 2 kohm",
        *LINE_LADDER,
        "",
        f"Xdut video clk track double {pin_names} ibias line0 vdd 0 column",
        "",
        ".options method=gear",
        f".tran {step} {stop:.6g}",
        *measures,
        ".end",
    ]
    return "\n".join(lines) + "\n"


def _run(deck, folder, name, wanted):
    """Figures of a column run that starts from its operating point.

    ngspice falls back to a transient when the operating point fails, and such a start is not
    known to be settled, so the run is refused.
    """
    figures = ngspice.run(deck, Path(folder) / name, name, wanted)
    if "Transient op started" in (Path(folder) / name / f"{name}.log").read_text():
        raise ngspice.SimulationError(f"{Path(folder) / name / name}.sp: no operating point, only a transient one")
    return figures


def _read(name, start):
    return f".meas tran {name} avg v(line0) from={start:.6g} to={start + WINDOW:.6g}"


def pedestal_deck(header, netlist, codes):
    """Trim run at 1.65 V: the line read in track, then after the turn-off edge."""
    video = _video_steps([(0, TRIM_VIDEO), (TRACK_END + VIDEO_GAP, far_end(TRIM_VIDEO))])
    track = f"PWL(0 {{vdd}} {TRACK_END:.6g} {{vdd}} {TRACK_END + EDGE:.6g} 0)"
    stop = TRACK_END + HOLD_READ + WINDOW
    measures = [_read("line_track", TRACK_END - 2 * WINDOW), _read("line_held", TRACK_END + HOLD_READ - WINDOW)]
    return _deck(f"trim run, codes {codes[0]} and {codes[1]}", header, netlist, codes, video, track, "0", stop, measures)


def pedestal(header, netlist, codes, folder, name):
    """The pedestal at 1.65 V in volts: line after turn-off less line in track."""
    figures = _run(pedestal_deck(header, netlist, codes), folder, name, ("line_track", "line_held"))
    return figures["line_held"][-1] - figures["line_track"][-1]


def write_deck(header, netlist, codes, target, start, following="far"):
    """One line writing the target from the start level, read at the end of the line.

    The .ic holds the hold node at the start level in the operating point only, with SMP low, so
    the buffer and the line begin settled there. The bus waits at the far end of the start until
    the strobe, and after the target's interval it takes the next column's level, given by
    following.

    A line that wrote the start would also have left its pedestal and the bus step's feedthrough
    on the hold node, up to about 3 mV. Without them the RPV differs from that of a two-line run
    by at most 0.0008 points over the five corners.
    """
    steps = [(0, far_end(start)), (STROBE, target)]
    if next_level(target, following) != target:
        steps.append((STROBE + INTERVAL, next_level(target, following)))
    video = _video_steps(steps)
    clk = f"PULSE(0 {{vdd}} {STROBE:.6g} {EDGE:.6g} {EDGE:.6g} {INTERVAL - EDGE:.6g} {LINE:.6g})"
    read = STROBE + LINE - 2 * WINDOW
    title = f"pixel write, {target:g} V from {start:g} V, next level at {NEXT_LEVELS[following]}, codes {codes[0]} and {codes[1]}"
    measures = [f".ic v(xdut.hold)={start:.6g}", ".meas tran hold_start find v(xdut.hold) at=0", _read("line_end", read)]
    return _deck(title, header, netlist, codes, video, "0", clk, read + WINDOW, measures)


def rpv(header, netlist, codes, target, start, folder, name, following="far"):
    """RPV in percent: the settled line over the video voltage."""
    figures = _run(write_deck(header, netlist, codes, target, start, following), folder, name, ("hold_start", "line_end"))
    if abs(figures["hold_start"][-1] - start) > START_TOLERANCE:
        raise ngspice.SimulationError(f"{Path(folder) / name / name}.sp: the hold node starts at {figures['hold_start'][-1]:.6g} V, "
                                      f"not at the start level of {start:g} V")
    return 100 * figures["line_end"][-1] / target


def offset_deck(header, netlist, codes, levels):
    """The switch held in track while the video dwells at each level in turn, line and video read at each.

    The operating point is already settled in track at the first level, so only the later levels
    dwell for OFFSET_DWELL.
    """
    ends = [LEAD + index * OFFSET_DWELL for index in range(len(levels))]
    video = _video_steps([(0, levels[0]), *zip(ends, levels[1:])])
    measures = []
    for index, end in enumerate(ends):
        start = end - 2 * WINDOW
        measures += [_read(f"line_{index}", start), f".meas tran video_{index} avg v(video) from={start:.6g} to={start + WINDOW:.6g}"]
    return _deck(f"offset run in track, codes {codes[0]} and {codes[1]}", header, netlist, codes, video, "{vdd}", "0",
                 ends[-1], measures, step="2n")


def offset(header, netlist, codes, folder, name, levels=(TRIM_VIDEO,)):
    """Line less video in track at each level, in volts: the buffer's offset, since the hold node follows the video."""
    wanted = [f"{kind}_{index}" for index in range(len(levels)) for kind in ("line", "video")]
    figures = _run(offset_deck(header, netlist, codes, levels), folder, name, wanted)
    return [figures[f"line_{index}"][-1] - figures[f"video_{index}"][-1] for index in range(len(levels))]
