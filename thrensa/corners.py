"""Corners of the locked limits, and netlists for runs made outside the sign-off tool."""

import tomllib
from pathlib import Path

from . import ngspice

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "thrensa.limits.toml"
CONFIG = ROOT / "signoff" / "thrensa.toml"
BLOCKS = ("bias", "pulse_shaper", "sampling_buffer", "switch", "hold_cap", "core", "output_buffer")


def corners():
    """The [[corner]] tables of the locked limits, in their order."""
    found = tomllib.loads(LIMITS.read_text()).get("corner", [])
    if not found:
        raise ngspice.SimulationError(f"{LIMITS} lists no corner")
    return found


def header(corner, seed=1):
    """Models, options, temperature and supply of one corner, as the sign-off header gives them."""
    options = tomllib.loads(CONFIG.read_text()).get("spice", {}).get("options", "")
    return (ngspice.models(corner["process"], corner.get("res", "typ"), corner.get("cap", "typ"))
            + f".option seed={seed} {options}\n.temp {corner['temp']}\n.param vdd={corner['vdd']}\n")


def netlist(folder):
    """The column's blocks in one file, as the sign-off tool hands them to a command bench."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "cells.spice"
    path.write_text("".join((ROOT / "cells" / f"{block}.spice").read_text() + "\n" for block in BLOCKS))
    return path
