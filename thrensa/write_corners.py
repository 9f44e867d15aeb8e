"""Pixel writes at every corner, after trim at test, recorded in runs/write.csv."""

import argparse
import time
from concurrent.futures import ThreadPoolExecutor

from . import corners, ngspice
from .trim_bench import trim_at_test
from .write_bench import POINTS, write_point

WORK = corners.ROOT / "runs" / "work" / "write"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("-j", "--jobs", type=int, default=8, help="ngspice runs at once")
    args = parser.parse_args(argv)
    started = time.time()
    setups = corners.setups(WORK)

    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        codes = dict(zip(setups, pool.map(lambda name: trim_at_test(*setups[name]).codes, setups)))
        points = [(name, point) for name in setups for point in POINTS]

        def write(pair):
            name, point = pair
            header, netlist, folder = setups[name]
            return write_point(header, netlist, codes[name], folder, point)

        results = list(pool.map(write, points))

    rows = [[name, *codes[name], direction, level, following, f"{value:.4f}"]
            for (name, (direction, _, level, following)), value in zip(points, results)]
    corners.write_record("write.csv", "thrensa/write_corners.py (make sweep)", f"{time.time() - started:.0f} s with {args.jobs} runs at once",
                         ["corner", "code", "offset_code", "direction", "video_v", "next_level", "rpv_pct"], rows)


if __name__ == "__main__":
    ngspice.main_or_exit(main, "sweep")
