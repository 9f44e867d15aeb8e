"""Batch ngspice runs and the figures they print."""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
VALUE = re.compile(rf"^\s*([A-Za-z_]\w*)\s*=\s*({NUMBER})(?:\s|$)")
FATAL = re.compile(r"^\s*(Error|ERROR|Fatal|FATAL)\b|error:|simulation\(s\) aborted|Timestep too small|"
                   r"Unable to open|no such command|Undefined parameter|Too (few|many) parameters", re.M)
FAILED_MEASURE = re.compile(r"^\s*(\w+)\s*=\s*failed\b|\.?meas\w*\s+\w+\s+(\w+).*failed!", re.I | re.M)


SPICEINIT = "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\n"
LIBRARY = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/combined/sky130.lib.spice")


class SimulationError(RuntimeError):
    """An ngspice run that gave no usable figures."""


def parse(text, wanted=()):
    """Figures printed as 'name = number', by lower-case name, each a list in print order."""
    figures = {}
    for line in text.splitlines():
        match = VALUE.match(line)
        if match:
            figures.setdefault(match[1].lower(), []).append(float(match[2]))
    failed = {(a or b).lower() for a, b in FAILED_MEASURE.findall(text)}
    missing = [name for name in wanted if name.lower() in failed or name.lower() not in figures]
    if missing:
        raise SimulationError(f"no value printed for {', '.join(missing)}")
    bad = [name for name in wanted if not all(map(math.isfinite, figures[name.lower()]))]
    if bad:
        raise SimulationError(f"non-finite value for {', '.join(bad)}")
    return figures


def run(deck, folder, name, wanted=(), timeout=1800):
    """Write the deck into folder/name.sp, run it, and return its figures; any failure raises."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.sp"
    path.write_text(deck if deck.rstrip().lower().endswith(".end") else deck.rstrip() + "\n.end\n")
    (folder / ".spiceinit").write_text(SPICEINIT)
    environment = dict(os.environ, OMP_NUM_THREADS="1", SPICE_USERINIT_DIR=str(folder.resolve()))
    try:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, env=environment, capture_output=True,
                              text=True, timeout=timeout)
    except FileNotFoundError as error:
        raise SimulationError("ngspice is not on PATH") from error
    except subprocess.TimeoutExpired as error:
        raise SimulationError(f"{path} ran past {timeout} s") from error
    text = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(text)
    if done.returncode != 0:
        raise SimulationError(f"{path}: ngspice exit code {done.returncode}; see {name}.log")
    fatal = FATAL.search(text)
    if fatal:
        line = text[fatal.start():].splitlines()[0].strip()
        raise SimulationError(f"{path}: {line}")
    try:
        return parse(text, wanted)
    except SimulationError as error:
        raise SimulationError(f"{path}: {error}") from None


def _section(path, name):
    """The include lines of one section of the kit's model library, nested sections written out."""
    text = Path(path).read_text()
    body = re.search(rf"^\.lib {name}[ \t]*$(.*?)^\.endl", text, re.S | re.M)
    if not body:
        raise SimulationError(f"{path} has no section {name}")
    for line in body[1].splitlines():
        words = [word.strip("\"'") for word in line.split()]
        if line.startswith(".lib "):
            yield from _section(Path(path).parent / words[1], words[2])
        elif line.startswith(".include "):
            yield f".include {Path(path).parent / words[1]}"
        elif line.startswith("."):
            yield line


def models(process="tt", res="typ", cap="typ", mismatch=False):
    """Model cards of one corner, with the passives' corner swapped in, without the slow .lib parse."""
    if not LIBRARY.exists():
        raise SimulationError(f"the kit's model library {LIBRARY} is missing")
    if (res == "typ") != (cap == "typ"):
        raise SimulationError("the kit moves resistors and capacitors together: give both as low or high, or both typical")
    text = "\n".join(_section(LIBRARY, process + "_mm" * mismatch))
    if res != "typ":
        text = text.replace("res_nom", f"res_{res}").replace("cap_nom", f"cap_{cap}")
        text = text.replace("res_typical__cap_typical", f"res_{res}__cap_{cap}")
    return text + "\n"


def main_or_exit(main, what):
    """Run a command's main; a failed simulation prints why and exits with code 1."""
    try:
        main()
    except (SimulationError, ValueError) as error:
        print(f"{what} failed: {error}", file=sys.stderr)
        sys.exit(1)
