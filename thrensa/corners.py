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
EXTRACTION = (("make", "layout"), ("signoff", "extract", "signoff/core.toml", "core"))
SCHEMATIC_NOTE = "schematic netlist with estimated wire loads"
EXTRACTED_NOTE = "extracted core (build/extracted/core.spice)"

_extraction = threading.Lock()
_extracted = None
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


def extracted_core():
    """build/extracted/core.spice, drawn and extracted once in this process."""
    global _extracted
    with _extraction:
        if _extracted is None:
            for command in EXTRACTION:
                done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
                if done.returncode != 0:
                    tail = (done.stdout + done.stderr).strip().splitlines()[-5:]
                    raise ngspice.SimulationError(f"{' '.join(command)} failed with exit code {done.returncode}: "
                                                  + " / ".join(tail))
                # make takes the layout folder for the target when it has no rule, and then draws nothing
                if command == EXTRACTION[0] and (not GDS.is_file() or GDS.stat().st_mtime < LAYOUT.stat().st_mtime):
                    raise ngspice.SimulationError(f"make layout left {GDS} missing or older than {LAYOUT}")
            if not EXTRACTED.is_file():
                raise ngspice.SimulationError(f"the extraction wrote no {EXTRACTED}")
            text = EXTRACTED.read_text()
            if not re.search(r"(?mi)^\.subckt\s+core\s", text):
                raise ngspice.SimulationError(f"{EXTRACTED} holds no subcircuit core")
            # a closing .end would stop the deck that includes this file
            _extracted = re.sub(r"(?mi)^\.end\s*$", "", text)
        return _extracted


def drawn():
    return LAYOUT.exists()


def netlist_note():
    """What the netlists made in this process were, for a record's first line."""
    if not _used:
        raise ngspice.SimulationError("no netlist was made in this run, so the record cannot name one")
    return " and ".join(sorted(_used))


def netlist(folder):
    """The column's blocks in one file, as the sign-off tool hands them to a command bench.

    Once the core is drawn, its extraction stands in for the core, switch and hold capacitor
    schematics. Until then the schematic core carries the estimated wire loads.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if drawn():
        parts = [(ROOT / "cells" / f"{block}.spice").read_text() for block in BLOCKS if block not in CORE_PARTS]
        parts.append(extracted_core())
        _used.add(EXTRACTED_NOTE)
    else:
        parts = [(ROOT / "cells" / f"{block}.spice").read_text() for block in BLOCKS]
        parts[BLOCKS.index("core")] = with_wires(parts[BLOCKS.index("core")])
        _used.add(SCHEMATIC_NOTE)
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
