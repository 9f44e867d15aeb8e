"""Production trim at every corner, recorded in runs/trim.csv."""

import argparse
import time
from concurrent.futures import ThreadPoolExecutor

from . import corners, ngspice
from .trim_bench import trim_and_hold

WORK = corners.ROOT / "runs" / "work" / "trim"


def trim_corner(corner):
    folder = WORK / corner["name"]
    code, trimmed, untrimmed, steps = trim_and_hold(corners.header(corner), corners.netlist(folder), folder)
    return code, untrimmed, trimmed, steps


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("-j", "--jobs", type=int, default=5, help="corners run at once")
    args = parser.parse_args(argv)
    started = time.time()
    chosen = corners.corners()
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        results = list(pool.map(trim_corner, chosen))

    rows = [[corner["name"], corner["process"], corner["vdd"], corner["temp"], code, f"{1e3 * untrimmed:.4f}", f"{1e3 * trimmed:.4f}",
             " ".join(f"{step}:{1e3 * value:.4f}" for step, value in steps.items())]
            for corner, (code, untrimmed, trimmed, steps) in zip(chosen, results)]
    corners.write_record("trim.csv", "thrensa/trim_corners.py (make trim)", f"{time.time() - started:.0f} s with {args.jobs} corners at once",
                         ["corner", "process", "vdd", "temp", "code", "pedestal_untrimmed_mv", "pedestal_trimmed_mv", "test_pedestals_mv"], rows)


if __name__ == "__main__":
    ngspice.main_or_exit(main, "trim")
