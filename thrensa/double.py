"""Double sampling: three adjacent columns on one video bus, strobes one interval apart and one wide."""

from pathlib import Path

from . import column, ngspice

# In double mode each strobe is one interval wide and comes one interval before the column's own
# interval; SMP rises with it and falls one delay after its fall.
STROBE = column.INTERVAL      # strobe width in double mode, s
MIDDLE = 0.2e-6               # middle column's strobe; the left one comes an interval earlier
TRACK_READ = 0.1e-6           # pedestal run: track falls here, line read just before
COLUMNS = ("left", "middle", "right")
# Three columns make a run about four times as long as one, and the error control sets the step
# near every edge anyway: 5 ns against 2 ns moved two writes at tt by under 1 uV, and 10 ns against
# 5 ns moved three writes and the pedestal run each at tt, ss_cold with 9 uA and ff_hot with 11 uA
# by at most 1 uV. Keep at least two steps in a 20 ns read window: at 20 ns the track read of the
# pedestal run found no point inside its window.
STEP = "10n"

# Write cases as (name, previous level a, neighbour's previous level b) for a target v. The
# residual goes as (a + b - 2v)/2, so b = a at the far end of v is the worst, and it also leaves
# the buffer slewing at turn-off, which at tt reads 0.10 to 0.16 points farther from 100 % than
# b = a at the near end. a = v with b at the far end leaves the neighbour alone to pull the bus.
CASES = {
    "shared": lambda target: (column.far_end(target), column.far_end(target)),
    "own": lambda target: (target, column.far_end(target)),
}


def levels(case, target):
    """(a, b) of one write case at a target level."""
    if case not in CASES:
        raise ValueError(f"unknown double-mode write case '{case}': give one of {', '.join(CASES)}")
    return CASES[case](target)


def bus(previous, target, following):
    """The video bus in the middle column's frame, as (time, level) changes.

    The left column's own interval holds a, the middle column's holds v, and the right column's
    holds the next level, each one interval long from the middle strobe on.
    """
    steps = [(0, previous), (MIDDLE + column.INTERVAL, target)]
    after = column.next_level(target, following)
    if after != target:
        steps.append((MIDDLE + 2 * column.INTERVAL, after))
    return steps


def deck(header, netlist, codes, target, previous, neighbour, following="far", track_read=False):
    """Three columns on one bus through the 1 kohm source, the middle one read at the end of its line.

    Each hold node starts at its previous line's level: the left and middle ones at a, the right
    one at b. With track_read the middle column tracks the bus from t = 0 until TRACK_READ, and
    its line is read there too.
    """
    code, offset = codes
    parameters, sources, pin_names = column.code_pins(codes)
    strobes = {"left": MIDDLE - column.INTERVAL, "middle": MIDDLE, "right": MIDDLE + column.INTERVAL}
    starts = {"left": previous, "middle": previous, "right": neighbour}
    read = MIDDLE + column.LINE - 2 * column.WINDOW
    lines = [
        f"* double sampling, {target:g} V from {previous:g} V, neighbour from {neighbour:g} V, "
        f"next level at {column.NEXT_LEVELS[following]}, codes {code} and {offset}",
        header.rstrip(),
        f".include {netlist}",
        f".include {column.COLUMN}",
        *parameters,
        "",
        "* SUPPLY AND PINS",
        "Vdd vdd 0 {vdd}",
        column.bias_parameter(),
        "Vdouble double_source 0 {vdd}",
        "Rdouble double_source double 1k",
        *sources,
        "",
        "* VIDEO BUS",
        f"Vvideo video_source 0 {column._video_steps(bus(previous, target, following))}",
        "Rvideo video_source video 1k",
    ]
    for name in COLUMNS:
        clk = f"PULSE(0 {{vdd}} {strobes[name]:.6g} {column.EDGE:.6g} {column.EDGE:.6g} {STROBE - column.EDGE:.6g} 1)"
        track = "0"
        if name == "middle" and track_read:
            track = f"PWL(0 {{vdd}} {TRACK_READ:.6g} {{vdd}} {TRACK_READ + column.EDGE:.6g} 0)"
        lines += [
            "",
            f"* {name.upper()} COLUMN",
            f"Iref_{name} vdd ibias_{name} {{ibias}}",
            f"Vclk_{name} clk_{name}_source 0 {clk}",
            f"Rclk_{name} clk_{name}_source clk_{name} 100",
            f"Vtrack_{name} track_{name}_source 0 {track}",
            f"Rtrack_{name} track_{name}_source track_{name} 100",
            f"X{name} video clk_{name} track_{name} double {pin_names} ibias_{name} line_{name}0 vdd 0 column",
            *column.line_ladder(f"line_{name}"),
            f".ic v(x{name}.hold)={starts[name]:g}",
            f".meas tran hold_start_{name} find v(x{name}.hold) at=0",
        ]
    measures = [f".meas tran line_end avg v(line_middle0) from={read:.6g} to={read + column.WINDOW:.6g}"]
    if track_read:
        start = TRACK_READ - 2 * column.WINDOW
        measures.append(f".meas tran line_track avg v(line_middle0) from={start:.6g} to={start + column.WINDOW:.6g}")
    lines += [
        "",
        ".options method=gear",
        f".tran {STEP} {read + column.WINDOW:.6g}",
        *measures,
        ".end",
    ]
    return "\n".join(lines) + "\n"


def _run(deck_text, folder, name, wanted, starts):
    """Figures of a three-column run, refused unless each hold node starts at its previous level."""
    figures = column._run(deck_text, folder, name, (*wanted, *(f"hold_start_{column_name}" for column_name in COLUMNS)))
    for column_name, level in zip(COLUMNS, starts):
        found = figures[f"hold_start_{column_name}"][-1]
        if abs(found - level) > column.START_TOLERANCE:
            raise ngspice.SimulationError(f"{Path(folder) / name / name}.sp: the {column_name} hold node starts at {found:.6g} V, "
                                          f"not at {level:g} V")
    return figures


def _name(kind, target, previous, neighbour, following):
    return f"{kind}_{target:g}_from_{previous:g}_{neighbour:g}_next_{following}".replace(".", "p")


def rpv(header, netlist, codes, target, previous, neighbour, folder, following="far"):
    """RPV in percent of the middle column in double mode."""
    name = _name("double", target, previous, neighbour, following)
    figures = _run(deck(header, netlist, codes, target, previous, neighbour, following), folder, name, ("line_end",),
                   (previous, previous, neighbour))
    return 100 * figures["line_end"][-1] / target


def pedestal(header, netlist, codes, folder):
    """The double-mode pedestal at 1.65 V in volts: the line at the end of the line less the line in track.

    Every level on the bus and both neighbours are at 1.65 V, so nothing settles but the turn-off
    with the right column still on the bus; the bus then moves to the far end.
    """
    level = column.TRIM_VIDEO
    name = _name("double_pedestal", level, level, level, "far")
    figures = _run(deck(header, netlist, codes, level, level, level, "far", track_read=True), folder, name,
                   ("line_end", "line_track"), (level, level, level))
    return figures["line_end"][-1] - figures["line_track"][-1]
