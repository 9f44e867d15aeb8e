"""The write bench: trim at test, then pixel writes across the video range in both feeding directions."""

import os
from concurrent.futures import ThreadPoolExecutor

from . import column, ngspice
from .trim_bench import environment, trim_at_test

LEVELS = (0.8, 1.2, 1.65, 2.2, 2.8)
DIRECTIONS = {"plus": column.LOW, "minus": column.HIGH}  # the level the hold node starts from
POINTS = [(direction, start, level) for direction, start in DIRECTIONS.items() for level in LEVELS]


def write_point(header, netlist, codes, folder, point):
    """RPV of one write, (direction, start level, video level), in a run folder of its own."""
    direction, start, level = point
    return column.rpv(header, netlist, codes, level, start, folder, f"write_{direction}_{level:g}".replace(".", "p"))


def main():
    header_path, netlist, folder = environment()
    header = header_path.read_text()
    trimmed = trim_at_test(header, netlist, folder)
    with ThreadPoolExecutor(max_workers=int(os.environ.get("THRENSA_JOBS", "2"))) as pool:
        results = list(pool.map(lambda point: write_point(header, netlist, trimmed.codes, folder, point), POINTS))
    print(f"offset_code = {trimmed.offset}")
    print(f"trim_code = {trimmed.code}")
    for (direction, _, level), value in zip(POINTS, results):
        print(f"* {direction} write at {level:g} V")
        print(f"rpv_pct = {value:.5f}")


if __name__ == "__main__":
    ngspice.main_or_exit(main, "write bench")
