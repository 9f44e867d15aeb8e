"""Corners of the locked limits, and netlists for runs made outside the sign-off tool."""

import csv
import datetime
import re
import subprocess
import threading
import tomllib
from pathlib import Path

from . import ngspice

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "thrensa.limits.toml"
CONFIG = ROOT / "signoff" / "thrensa.toml"
BLOCKS = ("bias", "pulse_shaper", "sampling_buffer", "switch", "hold_cap", "core", "output_buffer")
CORE_PARTS = ("core", "switch", "hold_cap")
WIRES = ROOT / "cells" / "estimates" / "core_wires.spice"
LAYOUT = ROOT / "layout" / "core.py"
GDS = ROOT / "build" / "gds" / "core.gds"
EXTRACTED = ROOT / "build" / "extracted" / "core.spice"
BUFFER_LAYOUT = ROOT / "layout" / "output_buffer.py"
BUFFER_GDS = ROOT / "build" / "gds" / "output_buffer.gds"
BUFFER_EXTRACTED = ROOT / "build" / "extracted" / "output_buffer.spice"
DRAWING = ("make", "layout")
EXTRACTION = {"core": ("signoff", "extract", "signoff/core.toml", "core"),
              "output_buffer": ("signoff", "extract", "signoff/output_buffer.toml", "output_buffer")}
SCHEMATIC_NOTE = "schematic netlist with estimated wire loads"
EXTRACTED_NOTE = "extracted core (build/extracted/core.spice)"
BOTH_NOTE = "extracted core and output buffer (build/extracted/core.spice and output_buffer.spice)"

_extraction = threading.Lock()
_extracted = {}
_drawn = False
_used = set()


def corners():
    """The [[corner]] tables of the locked limits, in their order."""
    found = tomllib.loads(LIMITS.read_text()).get("corner", [])
    if not found:
        raise ngspice.SimulationError(f"{LIMITS} lists no corner")
    return found


def typical():
    found = [corner for corner in corners() if corner["name"] == "tt"]
    if len(found) != 1:
        raise ngspice.SimulationError("the limits list no single tt corner")
    return found[0]


def header(corner, seed=1, mismatch=False):
    """Models, options, temperature and supply of one corner, as the sign-off header gives them."""
    options = tomllib.loads(CONFIG.read_text()).get("spice", {}).get("options", "")
    return (ngspice.models(corner["process"], corner.get("res", "typ"), corner.get("cap", "typ"), mismatch)
            + f".option seed={seed} {options}\n.temp {corner['temp']}\n.param vdd={corner['vdd']}\n")


def with_wires(core, wires=WIRES):
    """The core subcircuit with the estimated wire loads added just before its .ends."""
    wires = Path(wires)
    if not wires.is_file():
        raise ngspice.SimulationError(f"{wires} is missing, so the schematic core has no wire loads")
    ends = list(re.finditer(r"(?mi)^\.ends\s+core\s*$", core))
    if len(ends) != 1 or not re.search(r"(?mi)^\.subckt\s+core\s", core):
        raise ngspice.SimulationError("the core netlist has no single .subckt core ... .ends core")
    at = ends[0].start()
    return core[:at] + wires.read_text().rstrip() + "\n" + core[at:]


def _run(command):
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    if done.returncode != 0:
        tail = (done.stdout + done.stderr).strip().splitlines()[-5:]
        raise ngspice.SimulationError(f"{' '.join(command)} failed with exit code {done.returncode}: " + " / ".join(tail))


def extracted(cell):
    """build/extracted/CELL.spice, drawn and extracted once in this process, without a closing .end."""
    layout, gds, path = {"core": (LAYOUT, GDS, EXTRACTED),
                         "output_buffer": (BUFFER_LAYOUT, BUFFER_GDS, BUFFER_EXTRACTED)}[cell]
    global _drawn
    with _extraction:
        if cell not in _extracted:
            if not _drawn:
                _run(DRAWING)
                _drawn = True
            # make takes the layout folder for the target when it has no rule, and then draws nothing
            if not gds.is_file() or gds.stat().st_mtime < layout.stat().st_mtime:
                raise ngspice.SimulationError(f"make layout left {gds} missing or older than {layout}")
            _run(EXTRACTION[cell])
            if not path.is_file():
                raise ngspice.SimulationError(f"the extraction wrote no {path}")
            text = path.read_text()
            if not re.search(rf"(?mi)^\.subckt\s+{cell}\s", text):
                raise ngspice.SimulationError(f"{path} holds no subcircuit {cell}")
            _extracted[cell] = re.sub(r"(?mi)^\.end\s*$", "", text)
        return _extracted[cell]


def drawn():
    return LAYOUT.exists()


def buffer_drawn():
    return BUFFER_LAYOUT.exists()


def source_note():
    """The netlist that netlist() hands out, as a record's first line names it."""
    if drawn():
        return BOTH_NOTE if buffer_drawn() else EXTRACTED_NOTE
    return SCHEMATIC_NOTE


def netlist_note():
    """What the netlists made in this process were, for a record's first line."""
    if not _used:
        raise ngspice.SimulationError("no netlist was made in this run, so the record cannot name one")
    return " and ".join(sorted(_used))


def netlist(folder):
    """The column's blocks in one file, as the sign-off tool hands them to a command bench.

    A drawn block's extraction stands in for its schematics: the core's for the core, switch and hold
    capacitor, the output buffer's for its own. Until the core is drawn, the schematic core carries the
    estimated wire loads.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    parts = []
    for block in BLOCKS:
        text = (ROOT / "cells" / f"{block}.spice").read_text()
        if block in CORE_PARTS and drawn():
            if block == "core":
                parts.append(extracted("core"))
        elif block == "output_buffer" and drawn() and buffer_drawn():
            parts.append(extracted("output_buffer"))
        else:
            parts.append(with_wires(text) if block == "core" else text)
    _used.add(source_note())
    path = folder / "cells.spice"
    path.write_text("".join(part + "\n" for part in parts))
    return path


def setups(work, adjust=lambda header: header):
    """Header, netlist and run folder of every corner, by name, each folder under work."""
    found = {}
    for corner in corners():
        folder = Path(work) / corner["name"]
        found[corner["name"]] = (adjust(header(corner)), netlist(folder), folder)
    return found


def write_record(name, generator, note, header, rows, mismatch="no mismatch"):
    """A generated CSV in runs/, whose first line names its generator, its date, how it was run and its netlist."""
    path = ROOT / "runs" / name
    path.parent.mkdir(exist_ok=True)
    with open(path, "w", newline="") as stream:
        stream.write(f"# generated by {generator}, run of {datetime.date.today()}, {note}; {netlist_note()}, {mismatch}\n")
        table = csv.writer(stream)
        table.writerow(header)
        table.writerows(rows)
    print(path.read_text(), end="")
