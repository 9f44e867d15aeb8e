"""The column model over the whole video range, every trim code and every corner, in runs/model_sweep.csv.

The parameters come from block runs at each corner, at every code. Transistor writes at video
levels between those of the block runs go into runs/model_between.csv beside the model's RPV.
"""

import argparse
import time
from concurrent.futures import ThreadPoolExecutor

from . import column, corners, model, ngspice, trim
from .model_bench import block_parameters
from .trim_bench import trim_at_test
from .write_bench import DIRECTIONS, write_point

WORK = corners.ROOT / "runs" / "work" / "model_sweep"
SPACING = 0.01
BETWEEN = (1.0, 1.45, 1.9, 2.5)  # V, video levels that no block run uses


def corner_sweep(corner, jobs):
    """Model RPV at every code and video level of one corner, and the transistor writes between the table levels."""
    name = corner["name"]
    folder = WORK / name
    header = corners.header(corner)
    netlist = corners.netlist(folder)
    trimmed = trim_at_test(header, netlist, folder)
    code = trimmed.code
    codes = [code] + [other for other in range(trim.TOP + 1) if other != code]
    parameters = block_parameters(header, netlist, folder, codes, trimmed.offset, jobs)
    path = folder / "model_parameters.txt"
    model.write_params(path, parameters, f"column model parameters from block runs in {folder}, corner {name}, "
                                         f"trim code {code} and pedestals at every code, offset code {trimmed.offset}")
    image = model.compile(folder)

    cases = [(direction, start, chosen, following) for direction, start in DIRECTIONS.items()
             for chosen in range(trim.TOP + 1) for following in column.NEXT_LEVELS]
    between = [(direction, start, level, following) for direction, start in DIRECTIONS.items() for level in BETWEEN
               for following in column.NEXT_LEVELS]
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        sweeps = pool.map(lambda case: model.sweep(image, path, case[1], column.LOW, column.HIGH, SPACING, case[2], case[3]),
                          cases)
        writes = pool.map(lambda point: write_point(header, netlist, trimmed.codes, folder, point), between)
        rows = [[name, chosen, code, direction, following, f"{video:.2f}", f"{value:.5f}"]
                for (direction, _, chosen, following), points in zip(cases, sweeps) for video, value in points]
        checks = []
        for (direction, start, level, following), measured in zip(between, writes):
            predicted = model.rpv(image, path, start, level, code, following)
            checks.append([name, code, direction, following, level, f"{measured:.5f}", f"{predicted:.5f}",
                           f"{predicted - measured:.5f}"])
    return rows, checks


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("-j", "--jobs", type=int, default=8, help="simulations at once")
    args = parser.parse_args(argv)
    started = time.time()
    rows, checks = [], []
    for corner in corners.corners():
        sweep, between = corner_sweep(corner, args.jobs)
        rows += sweep
        checks += between
        print(f"{corner['name']}: {len(sweep)} model points, {time.time() - started:.0f} s", flush=True)
    note = f"{time.time() - started:.0f} s with {args.jobs} simulations at once, model parameters from block runs"
    corners.write_record("model_between.csv", "thrensa/model_sweep.py (make model-sweep)", note,
                         ["corner", "code", "direction", "next_level", "video_v", "transistor_rpv_pct", "model_rpv_pct",
                          "delta_pts"],
                         checks)
    corners.write_record("model_sweep.csv", "thrensa/model_sweep.py (make model-sweep)",
                         note + f", video in {SPACING * 1e3:g} mV steps", ["corner", "code", "trimmed_code", "direction",
                                                                           "next_level", "video_v", "rpv_pct"], rows)


if __name__ == "__main__":
    ngspice.main_or_exit(main, "model sweep")
