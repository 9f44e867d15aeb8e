"""The write bench: trim at test, then pixel writes across the video range in both feeding directions."""

import os
from concurrent.futures import ThreadPoolExecutor

from . import column, ngspice
from .trim_bench import environment, trim_at_test

LEVELS = (0.8, 1.2, 1.65, 2.2, 2.8)
DIRECTIONS = {"plus": column.LOW, "minus": column.HIGH}  # the level the hold node starts from
POINTS = [(direction, start, level, following) for direction, start in DIRECTIONS.items() for level in LEVELS
          for following in column.NEXT_LEVELS]


def write_point(header, netlist, codes, folder, point):
    """RPV of one write, (direction, start level, video level, next level), in a run folder of its own."""
    direction, start, level, following = point
    name = f"write_{direction}_{level:g}_next_{following}".replace(".", "p")
    return column.rpv(header, netlist, codes, level, start, folder, name, following)


def describe(point):
    direction, _, level, following = point
    return f"{direction} write at {level:g} V, next level at {column.NEXT_LEVELS[following]}"


def main():
    header_path, netlist, folder = environment()
    header = header_path.read_text()
    trimmed = trim_at_test(header, netlist, folder)
    with ThreadPoolExecutor(max_workers=int(os.environ.get("THRENSA_JOBS", "2"))) as pool:
        results = list(pool.map(lambda point: write_point(header, netlist, trimmed.codes, folder, point), POINTS))
    print(f"offset_code = {trimmed.offset}")
    print(f"trim_code = {trimmed.code}")
    for point, value in zip(POINTS, results):
        print(f"* {describe(point)}")
        print(f"rpv_pct = {value:.5f}")


if __name__ == "__main__":
    ngspice.main_or_exit(main, "write bench")
