"""The real-number column model in Icarus: compile, parameter file and one pixel write."""

import subprocess
from pathlib import Path

from . import ngspice

ROOT = Path(__file__).resolve().parent.parent
MODEL = ROOT / "model" / "column.sv"
TESTBENCHES = ("column_tb", "sweep_tb")
SCALARS = ("c_hold", "smp_delay", "smp_width", "feedthrough", "slew_rise", "slew_fall", "tau_line")
TABLES = ("ron", "pedestal", "step", "offset")


def compile(folder, testbench="column_tb"):
    """The model compiled with one of its testbenches into folder, rebuilt only when a source is newer."""
    if testbench not in TESTBENCHES:
        raise ValueError(f"no model testbench {testbench}")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    sources = [MODEL, ROOT / "model" / f"{testbench}.sv"]
    image = folder / ("column.vvp" if testbench == "column_tb" else f"{testbench}.vvp")
    if image.exists() and all(image.stat().st_mtime >= source.stat().st_mtime for source in sources):
        return image
    command = ["iverilog", "-g2012", "-o", str(image), *map(str, sources)]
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


def run(vvp, params_path, start, target, code, probe=None, timeout=120):
    """Figures printed by one pixel write of the model; any failure raises."""
    command = ["vvp", "-n", str(vvp), f"+params={params_path}", f"+start={_number(start)}",
               f"+target={_number(target)}", f"+code={int(code)}"]
    wanted = ["rpv_pct", "line_v"]
    if probe is not None:
        command.append(f"+probe={_number(probe)}")
        wanted.append("probe_v")
    try:
        done = subprocess.run(command, capture_output=True, text=True, timeout=timeout)
    except FileNotFoundError as error:
        raise ngspice.SimulationError("vvp is not on PATH") from error
    except subprocess.TimeoutExpired as error:
        raise ngspice.SimulationError(f"the model ran past {timeout} s") from error
    text = done.stdout + done.stderr
    if done.returncode != 0 or "FATAL" in text:
        raise ngspice.SimulationError(f"model write {start:g} V to {target:g} V, code {code}: "
                                      f"vvp exit code {done.returncode}: {text.strip()}")
    return ngspice.parse(text, wanted)


def rpv(vvp, params_path, start, target, code):
    """RPV in percent of one model write."""
    return run(vvp, params_path, start, target, code)["rpv_pct"][-1]


def sweep(vvp, params_path, start, low, high, spacing, code, timeout=600):
    """(video, RPV in percent) of model writes from one start level to every video level from low to high."""
    command = ["vvp", "-n", str(vvp), f"+params={params_path}", f"+start={_number(start)}", f"+low={_number(low)}",
               f"+high={_number(high)}", f"+spacing={_number(spacing)}", f"+code={int(code)}"]
    try:
        done = subprocess.run(command, capture_output=True, text=True, timeout=timeout)
    except FileNotFoundError as error:
        raise ngspice.SimulationError("vvp is not on PATH") from error
    except subprocess.TimeoutExpired as error:
        raise ngspice.SimulationError(f"the model sweep ran past {timeout} s") from error
    text = done.stdout + done.stderr
    if done.returncode != 0 or "FATAL" in text:
        raise ngspice.SimulationError(f"model sweep from {start:g} V, code {code}: vvp exit code {done.returncode}: "
                                      f"{text.strip()[-500:]}")
    figures = ngspice.parse(text, ("video_v", "rpv_pct"))
    points = round((high - low) / spacing) + 1
    if len(figures["video_v"]) != points or len(figures["rpv_pct"]) != points:
        raise ngspice.SimulationError(f"model sweep from {start:g} V, code {code}: {len(figures['rpv_pct'])} of {points} points")
    return list(zip(figures["video_v"], figures["rpv_pct"]))
