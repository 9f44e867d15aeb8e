"""The real-number column model in Icarus: compile, parameter file and pixel writes."""

import math
import subprocess
from pathlib import Path

from . import column, ngspice

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "model" / "column.sv", ROOT / "model" / "column_tb.sv"]
SCALARS = ("c_hold", "smp_delay", "smp_width", "feedthrough", "slew_rise", "slew_fall", "tau_line",
           "double_smp_delay", "double_smp_width")
TABLES = ("ron", "pedestal", "step", "offset")


def compile(folder):
    """The model and its testbench compiled into folder/column.vvp, rebuilt only when a source is newer."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / "column.vvp"
    if image.exists() and all(image.stat().st_mtime >= source.stat().st_mtime for source in SOURCES):
        return image
    command = ["iverilog", "-g2012", "-o", str(image), *map(str, SOURCES)]
    try:
        done = subprocess.run(command, capture_output=True, text=True, timeout=120)
    except FileNotFoundError as error:
        raise ngspice.SimulationError("iverilog is not on PATH") from error
    if done.returncode != 0:
        image.unlink(missing_ok=True)
        raise ngspice.SimulationError(f"iverilog exit code {done.returncode}: {(done.stdout + done.stderr).strip()}")
    return image


def _number(value):
    return repr(float(value))


def write_params(path, params, comment):
    """Write the model's parameter file from a dict of scalars and tables."""
    unknown = set(params) - set(SCALARS) - set(TABLES)
    if unknown:
        raise ValueError(f"unknown model parameters: {', '.join(sorted(unknown))}")
    lines = [f"# {text}" for text in comment.splitlines() or [""]]
    lines += [f"{name} {_number(params[name])}" for name in SCALARS if name in params]
    for name in ("ron", "offset"):
        lines += [f"{name} {_number(x)} {_number(y)}" for x, y in params.get(name, ())]
    for code, rows in sorted(params.get("pedestal", {}).items()):
        lines += [f"pedestal {int(code)} {_number(video)} {_number(volts)}" for video, volts in rows]
    lines += [f"step {_number(step)} {_number(turnoff)} {_number(kick)}" for step, turnoff, kick in params.get("step", ())]
    Path(path).write_text("\n".join(lines) + "\n")


def _levels(double):
    """(a, b) of a double-mode write as two finite voltages."""
    if isinstance(double, (str, bytes)):
        raise ValueError(f"double must be a pair of levels (a, b), not '{double}'")
    try:
        levels = tuple(float(level) for level in double)
    except (TypeError, ValueError) as error:
        raise ValueError(f"double must be a pair of levels (a, b), not {double!r}") from error
    if len(levels) != 2 or not all(map(math.isfinite, levels)):
        raise ValueError(f"double must be a pair of finite levels (a, b), not {double!r}")
    return levels


def run(vvp, params_path, start, low, high, spacing, code, probe=None, timeout=600, following="far", double=None):
    """Figures printed by model writes from one start level to each video level from low to high; any failure raises.

    After each target's interval the bus holds the next level: the far end, or the target itself.
    With double = (a, b) the writes are in double mode: the bus holds a in the interval before the
    target's, and the right-hand column joins the bus in the target's interval from its own level b.
    """
    if following not in column.NEXT_LEVELS:
        raise ValueError(f"unknown next level '{following}'")
    what = f"model writes from {start:g} V to {low:g} to {high:g} V, next level at {column.NEXT_LEVELS[following]}, code {code}"
    command = ["vvp", "-n", str(vvp), f"+params={params_path}", f"+start={_number(start)}", f"+low={_number(low)}",
               f"+high={_number(high)}", f"+spacing={_number(spacing)}", f"+code={int(code)}", f"+next={following}"]
    if double is not None:
        previous, neighbour = _levels(double)
        what += f", double mode from {previous:g} V with the neighbour from {neighbour:g} V"
        command.append(f"+double={_number(previous)},{_number(neighbour)}")
    wanted = ["video_v", "rpv_pct", "line_v"]
    if probe is not None:
        command.append(f"+probe={_number(probe)}")
        wanted.append("probe_v")
    try:
        done = subprocess.run(command, capture_output=True, text=True, timeout=timeout)
    except FileNotFoundError as error:
        raise ngspice.SimulationError("vvp is not on PATH") from error
    except subprocess.TimeoutExpired as error:
        raise ngspice.SimulationError(f"{what} ran past {timeout} s") from error
    text = done.stdout + done.stderr
    if done.returncode != 0 or "FATAL" in text:
        raise ngspice.SimulationError(f"{what}: vvp exit code {done.returncode}: {text.strip()[-500:]}")
    figures = ngspice.parse(text, wanted)
    points = round((high - low) / spacing) + 1
    if any(len(figures[name]) != points for name in ("video_v", "rpv_pct", "line_v")):
        raise ngspice.SimulationError(f"{what}: {len(figures['rpv_pct'])} of {points} points")
    return figures


def rpv(vvp, params_path, start, target, code, following="far", double=None):
    """RPV in percent of one model write."""
    return run(vvp, params_path, start, target, target, 1.0, code, following=following, double=double)["rpv_pct"][-1]


def sweep(vvp, params_path, start, low, high, spacing, code, following="far", double=None):
    """(video, RPV in percent) of model writes from one start level to every video level from low to high."""
    figures = run(vvp, params_path, start, low, high, spacing, code, following=following, double=double)
    return list(zip(figures["video_v"], figures["rpv_pct"]))
