"""The double-mode bench: trim at test in single mode, then the three-column pedestal and writes in double mode."""

import os
from concurrent.futures import ThreadPoolExecutor

from . import column, double, ngspice
from .trim_bench import environment, trim_at_test
from .write_bench import LEVELS

POINTS = [(case, level, following) for case in double.CASES for level in LEVELS for following in column.NEXT_LEVELS]


def write_point(header, netlist, codes, folder, point):
    """RPV of one double-mode write, (case, video level, next level), in a run folder of its own."""
    case, level, following = point
    previous, neighbour = double.levels(case, level)
    return double.rpv(header, netlist, codes, level, previous, neighbour, folder, following)


def describe(point):
    case, level, following = point
    previous, neighbour = double.levels(case, level)
    return (f"{case} write at {level:g} V from {previous:g} V, neighbour from {neighbour:g} V, "
            f"next level at {column.NEXT_LEVELS[following]}")


def main():
    header_path, netlist, folder = environment()
    header = header_path.read_text()
    trimmed = trim_at_test(header, netlist, folder)
    with ThreadPoolExecutor(max_workers=int(os.environ.get("THRENSA_JOBS", "3"))) as pool:
        pedestal = pool.submit(double.pedestal, header, netlist, trimmed.codes, folder)
        results = list(pool.map(lambda point: write_point(header, netlist, trimmed.codes, folder, point), POINTS))
        pedestal = pedestal.result()
    print(f"offset_code = {trimmed.offset}")
    print(f"trim_code = {trimmed.code}")
    print(f"pedestal_mv = {1e3 * pedestal:.5f}")
    for point, value in zip(POINTS, results):
        print(f"* {describe(point)}")
        print(f"rpv_pct = {value:.5f}")


if __name__ == "__main__":
    ngspice.main_or_exit(main, "double-mode bench")
