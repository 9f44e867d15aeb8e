"""Waveforms and loop responses for the datasheet, run on the benches' own circuits."""

import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import column, corners, double, ngspice

FOLDER = corners.ROOT / "build" / "figures"
BENCHES = corners.ROOT / "benches"
CELLS = corners.ROOT / "cells"
JOBS = 3
TURNOFF_SPAN = 10e-9  # window around the SMP fall of the second line, s


def bench_body(name):
    """A bench deck's lines without its title, its own supply parameter and its closing .end."""
    lines = (BENCHES / f"{name}.sp").read_text().splitlines()[1:]
    supply = [index for index, line in enumerate(lines) if re.match(r"(?i)^\.param\s+vdd\s*=", line)]
    if len(supply) != 1:
        raise ngspice.SimulationError(f"benches/{name}.sp has no single .param vdd line")
    del lines[supply[0]]
    while lines and not lines[-1].strip():
        lines.pop()
    if not lines or lines[-1].strip().lower() != ".end":
        raise ngspice.SimulationError(f"benches/{name}.sp does not close with .end")
    return lines[:-1]


def insert_after(lines, pattern, added):
    """The lines with the added ones after the single line that matches the pattern."""
    found = [index for index, line in enumerate(lines) if re.match(pattern, line)]
    if len(found) != 1:
        raise ngspice.SimulationError(f"{len(found)} lines match {pattern!r} where one was expected")
    at = found[0] + 1
    return lines[:at] + added + lines[at:]


def writer(path, vectors):
    """Control lines that write the vectors against one shared scale, names on the first line."""
    return ["set wr_singlescale", "set wr_vecnames", f"wrdata {path} {' '.join(vectors)}"]


def read_table(path, columns):
    """A wrdata file as lists of floats, scale first, checked for the expected column count."""
    path = Path(path)
    if not path.is_file():
        raise ngspice.SimulationError(f"ngspice wrote no {path}")
    lines = path.read_text().split("\n")
    names = lines[0].split()
    if len(names) != columns:
        raise ngspice.SimulationError(f"{path} names {len(names)} columns, not {columns}")
    table = [[] for _ in names]
    for number, line in enumerate(lines[1:], start=2):
        if not line.strip():
            continue
        words = line.split()
        if len(words) != columns:
            raise ngspice.SimulationError(f"{path} line {number} has {len(words)} values, not {columns}")
        try:
            for column, word in zip(table, words):
                column.append(float(word))
        except ValueError:
            raise ngspice.SimulationError(f"{path} line {number} is not numeric: {line.strip()}") from None
    if len(table[0]) < 2:
        raise ngspice.SimulationError(f"{path} holds fewer than two points")
    return table


def deck(title, header, includes, body):
    return "\n".join([f"* {title}", header.rstrip(), *(f".include {path}" for path in includes), *body, ".end"]) + "\n"


def buffer_cells(folder):
    """The bias schematic and the output buffer, extracted once it is drawn, as files to include."""
    if not (corners.drawn() and corners.buffer_drawn()):
        return [CELLS / "bias.spice", CELLS / "output_buffer.spice"]
    folder.mkdir(parents=True, exist_ok=True)
    extracted = folder / "output_buffer.spice"
    extracted.write_text(corners.extracted("output_buffer"))
    return [CELLS / "bias.spice", extracted]


def buffer_source():
    return "extracted" if corners.drawn() and corners.buffer_drawn() else "schematic"


# LINE STEP

def step(corner):
    """v(line) and v(inp) of the step bench at one corner, with its settle times (us) and errors (mV)."""
    folder = FOLDER / "step" / corner["name"]
    data = folder / "line.txt"
    body = insert_after(bench_body("step"), r"^\s*tran\s", writer(data, ["v(line)", "v(inp)"]))
    figures = ngspice.run(deck(f"line step at {corner['name']}", corners.header(corner), buffer_cells(folder), body),
                          folder, "step", ("settle_time_us", "settle_error_mv"))
    time, line, source = read_table(data, 3)
    return {"time": time, "line": line, "inp": source, "settle_us": figures["settle_time_us"],
            "error_mv": figures["settle_error_mv"]}


# LOOP GAIN

def loop(corner):
    """Loop gain (dB) and phase (deg) of the line ladder case at one corner, with its UGF (MHz) and margin."""
    folder = FOLDER / "loop" / corner["name"]
    data = folder / "gain.txt"
    body = insert_after(bench_body("loop"), r"^\s*let\s+phase_lumped\s*=", writer(data, ["db_line", "phase_line"]))
    figures = ngspice.run(deck(f"loop gain at {corner['name']}", corners.header(corner), buffer_cells(folder), body),
                          folder, "loop", ("phase_margin_deg", "ugf_mhz"))
    frequency, gain, phase = read_table(data, 3)
    return {"frequency": frequency, "gain_db": gain, "phase_deg": phase,
            "ugf_mhz": figures["ugf_mhz"][0], "margin_deg": figures["phase_margin_deg"][0]}


# SWITCH TURN-OFF

def turnoff(corner):
    """SMP, SMPB and the hold node of the edges bench around the second line's SMP fall."""
    folder = FOLDER / "turnoff" / corner["name"]
    data = folder / "edges.txt"
    netlist = corners.netlist(folder)
    body = bench_body("edges") + [".control", "run", *writer(data, ["v(xcore.smp)", "v(xcore.smpb)", "v(hold)"]), "quit", ".endc"]
    figures = ngspice.run(deck(f"switch turn-off at {corner['name']}", corners.header(corner), [netlist], body),
                          folder, "edges", ("t_smp_fall", "smp_fall_ns"))
    time, smp, smpb, hold = read_table(data, 4)
    fall = figures["t_smp_fall"][-1]
    chosen = [index for index, moment in enumerate(time) if abs(moment - fall) <= TURNOFF_SPAN / 2]
    if len(chosen) < 10:
        raise ngspice.SimulationError(f"{data} has {len(chosen)} points around the SMP fall")
    return {"time": [time[index] - fall for index in chosen], "smp": [smp[index] for index in chosen],
            "smpb": [smpb[index] for index in chosen], "hold": [hold[index] for index in chosen],
            "fall_ns": figures["smp_fall_ns"][-1], "source": corners.source_note()}


# PIXEL WRITE

def write_wave(corner, codes, target, start, following):
    """Video, hold node and driven line end of one write of the write bench, over its line."""
    name = f"{corner['name']}_{target:g}_from_{start:g}_next_{following}".replace(".", "p")
    folder = FOLDER / "write" / name
    data = folder / "write.txt"
    netlist = corners.netlist(folder)
    lines = column.write_deck(corners.header(corner), netlist, codes, target, start, following).rstrip().splitlines()
    if lines[-1].strip().lower() != ".end":
        raise ngspice.SimulationError("the write deck does not close with .end")
    control = [".control", "run", *writer(data, ["v(video)", "v(xdut.hold)", "v(line0)"]), "quit", ".endc"]
    figures = ngspice.run("\n".join(lines[:-1] + control + [".end"]) + "\n", folder, "write", ("line_end",))
    time, video, hold, line = read_table(data, 4)
    strobe = column.STROBE
    chosen = [index for index, moment in enumerate(time) if moment >= strobe - 50e-9]
    return {"time": [time[index] - strobe for index in chosen], "video": [video[index] for index in chosen],
            "hold": [hold[index] for index in chosen], "line": [line[index] for index in chosen],
            "rpv_pct": 100 * figures["line_end"][-1] / target,
            "source": corners.source_note()}


# DOUBLE SAMPLING

def double_wave(corner, codes, case, target, following):
    """Strobes, SMP lines, bus, hold nodes and the middle line of one double-mode write on three columns."""
    previous, neighbour = double.levels(case, target)
    name = f"{corner['name']}_{case}_{target:g}_next_{following}".replace(".", "p")
    folder = FOLDER / "double" / name
    data = folder / "double.txt"
    netlist = corners.netlist(folder)
    lines = double.deck(corners.header(corner), netlist, codes, target, previous, neighbour, following).rstrip().splitlines()
    if lines[-1].strip().lower() != ".end":
        raise ngspice.SimulationError("the double-mode deck does not close with .end")
    vectors = [f"v(clk_{name})" for name in double.COLUMNS] + [f"v(x{name}.xcore.smp)" for name in double.COLUMNS]
    vectors += ["v(video)", "v(xmiddle.hold)", "v(xright.hold)", "v(line_middle0)"]
    control = [".control", "run", *writer(data, vectors), "quit", ".endc"]
    figures = ngspice.run("\n".join(lines[:-1] + control + [".end"]) + "\n", folder, "double", ("line_end",))
    table = read_table(data, len(vectors) + 1)
    keys = [f"clk_{name}" for name in double.COLUMNS] + [f"smp_{name}" for name in double.COLUMNS]
    keys += ["video", "hold", "neighbour", "line"]
    wave = dict(zip(["time"] + keys, table))
    wave.update(previous=previous, neighbour_start=neighbour, rpv_pct=100 * figures["line_end"][-1] / target,
                source=corners.source_note())
    return wave


def at_corners(run, chosen=None):
    """One run per corner, at most three ngspice runs at once, by corner name in the limits' order."""
    chosen = chosen or corners.corners()
    with ThreadPoolExecutor(max_workers=JOBS) as pool:
        return dict(zip((corner["name"] for corner in chosen), pool.map(run, chosen)))
