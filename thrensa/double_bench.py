"""The double-mode bench: trim at test in single mode, then the three-column pedestal and writes, with the column model's."""

import os
from concurrent.futures import ThreadPoolExecutor

from . import column, double, model, ngspice
from .model_bench import block_parameters
from .trim_bench import environment, trim_at_test
from .write_bench import LEVELS

POINTS = [(case, level, following) for case in double.CASES for level in LEVELS for following in column.NEXT_LEVELS]


def write_point(header, netlist, codes, folder, point):
    """RPV of one double-mode write, (case, video level, next level), in a run folder of its own."""
    case, level, following = point
    previous, neighbour = double.levels(case, level)
    return double.rpv(header, netlist, codes, level, previous, neighbour, folder, following)


def model_point(vvp, path, code, point):
    """The column model's RPV of one double-mode write, its hold starting at the previous level a."""
    case, level, following = point
    previous, neighbour = double.levels(case, level)
    return model.rpv(vvp, path, previous, level, code, following, double=(previous, neighbour))


def describe(point):
    case, level, following = point
    previous, neighbour = double.levels(case, level)
    return (f"{case} write at {level:g} V from {previous:g} V, neighbour from {neighbour:g} V, "
            f"next level at {column.NEXT_LEVELS[following]}")


def main():
    header_path, netlist, folder = environment()
    header = header_path.read_text()
    jobs = int(os.environ.get("THRENSA_JOBS", "3"))
    trimmed = trim_at_test(header, netlist, folder)
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        pedestal = pool.submit(double.pedestal, header, netlist, trimmed.codes, folder)
        results = list(pool.map(lambda point: write_point(header, netlist, trimmed.codes, folder, point), POINTS))
        pedestal = pedestal.result()

    # COLUMN MODEL
    parameters = block_parameters(header, netlist, folder, [trimmed.code], trimmed.offset, jobs, double=True)
    path = folder / "model_parameters.txt"
    model.write_params(path, parameters, f"column model parameters from block runs in {folder}, trim code {trimmed.code}, "
                                         f"offset code {trimmed.offset}, both modes")
    vvp = model.compile(folder)
    predictions = [model_point(vvp, path, trimmed.code, point) for point in POINTS]

    print(f"offset_code = {trimmed.offset}")
    print(f"trim_code = {trimmed.code}")
    print(f"pedestal_mv = {1e3 * pedestal:.5f}")
    for point, value, predicted in zip(POINTS, results, predictions):
        print(f"* {describe(point)}")
        print(f"rpv_pct = {value:.5f}")
        print(f"model_rpv_pct = {predicted:.5f}")
        print(f"rpv_delta_pts = {predicted - value:.5f}")


if __name__ == "__main__":
    ngspice.main_or_exit(main, "double-mode bench")
