"""The model bench: the column model, its parameters from block runs, against the transistor writes."""

import os
from concurrent.futures import ThreadPoolExecutor
from statistics import mean

from . import blocks, column, model, ngspice
from .trim_bench import environment, trim_at_test
from .write_bench import LEVELS, POINTS, describe, write_point

RON_LEVELS = [round(0.8 + 0.2 * index, 3) for index in range(11)]
OFFSET_LEVELS = [round(0.6 + 0.1 * index, 3) for index in range(25)]


def hold_cases():
    """The hold runs as (start, target): every level from itself, then each write with a step."""
    steady = [(level, level) for level in LEVELS]
    return steady + list(dict.fromkeys((start, level) for _, start, level, _ in POINTS if start != level))


def fit(runs, codes):
    """Pedestal, turn-off and kick terms of the model from hold runs keyed by (code, start, target).

    The pedestal is the hold node 5 ns after SMP has fallen, less the video, when the buffer has
    nothing to slew. A step adds a turn-off term at that read and a kick that arrives while the
    buffer slews, once the feedthrough of the video's move to the far end is taken out.
    """
    code = codes[0]
    stepped = [(start, target, run) for (chosen, start, target), run in runs.items() if chosen == code and start != target]
    if not stepped:
        raise ngspice.SimulationError("no hold run with a step, so the feedthrough and the kick are unknown")
    feedthrough = mean((run["hold_before"] - run["hold_isolated"]) / (target - start) for start, target, run in stepped)

    pedestal = {chosen: sorted((target, run["hold_off"] - target) for (key, start, target), run in runs.items()
                               if key == chosen and start == target) for chosen in codes}

    def kick(target, run):
        return run["hold_end"] - run["hold_off"] - feedthrough * (column.far_end(target) - target)

    steady = [kick(target, run) for (chosen, start, target), run in runs.items() if chosen == code and start == target]
    steps = [(0.0, 0.0, mean(steady))]
    for start, target, run in stepped:
        turnoff = run["hold_off"] - target - dict(pedestal[code])[target]
        steps.append((round(target - start, 6), turnoff, kick(target, run)))
    timing = [run for (chosen, _, _), run in runs.items() if chosen == code]
    return {
        "feedthrough": feedthrough,
        "smp_delay": mean(run["smp_delay"] for run in timing),
        "smp_width": mean(run["smp_width"] for run in timing),
        "pedestal": pedestal,
        "step": sorted(steps),
    }


def double_timing(runs):
    """SMP delay and width in double mode, from hold runs in that mode."""
    if not runs:
        raise ngspice.SimulationError("no hold run in double mode, so the double-mode pulse is unknown")
    return {
        "double_smp_delay": mean(run["smp_delay"] for run in runs),
        "double_smp_width": mean(run["smp_width"] for run in runs),
    }


def block_parameters(header, netlist, folder, codes, offset, jobs, double=False):
    """Every parameter of the model at one corner, from block runs at the trim codes given (the first is the column's)
    and at the column's offset code. With double, the pulse in double mode too."""
    code = codes[0]
    cases = [(code, start, target) for start, target in hold_cases()]
    cases += [(other, level, level) for other in codes[1:] for level in LEVELS]
    # The double-mode pulse hardly moves with the level (20 ps across the range at tt), so one run gives it.
    doubled = [(code, column.TRIM_VIDEO, column.TRIM_VIDEO)] if double else []
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        holds = pool.map(lambda case: blocks.hold_run(header, netlist, (case[0], offset), case[1], case[2], folder), cases)
        double_holds = pool.map(lambda case: blocks.hold_run(header, netlist, (case[0], offset), case[1], case[2], folder,
                                                             double=True), doubled)
        ron = pool.submit(blocks.on_resistance, header, netlist, (code, offset), folder, RON_LEVELS)
        c_hold = pool.submit(blocks.hold_capacitance, header, netlist, (code, offset), folder)
        offsets = pool.submit(blocks.buffer_offset, header, netlist, offset, folder, OFFSET_LEVELS)
        slew = pool.submit(blocks.buffer_slew, header, netlist, offset, folder)
        parameters = fit(dict(zip(cases, holds)), codes)
        if double:
            parameters.update(double_timing(list(double_holds)))
        parameters.update(ron=ron.result(), c_hold=c_hold.result(), offset=offsets.result(), **slew.result())
    return parameters


def main():
    header_path, netlist, folder = environment()
    header = header_path.read_text()
    jobs = int(os.environ.get("THRENSA_JOBS", "2"))
    trimmed = trim_at_test(header, netlist, folder)
    code = trimmed.code

    parameters = block_parameters(header, netlist, folder, [code], trimmed.offset, jobs)
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        transistors = list(pool.map(lambda point: write_point(header, netlist, trimmed.codes, folder, point), POINTS))

    path = folder / "model_parameters.txt"
    model.write_params(path, parameters, f"column model parameters from block runs in {folder}, trim code {code}, "
                                         f"offset code {trimmed.offset}")
    vvp = model.compile(folder)
    print(f"offset_code = {trimmed.offset}")
    print(f"trim_code = {code}")
    for point, measured in zip(POINTS, transistors):
        _, start, level, following = point
        predicted = model.rpv(vvp, path, start, level, code, following)
        print(f"* {describe(point)}: transistors {measured:.5f} %, model {predicted:.5f} %")
        print(f"transistor_rpv_pct = {measured:.5f}")
        print(f"rpv_pct = {predicted:.5f}")
        print(f"rpv_delta_pts = {predicted - measured:.5f}")


if __name__ == "__main__":
    ngspice.main_or_exit(main, "model bench")
