"""Production trim at every corner, recorded in runs/trim.csv."""

import argparse
import time
from concurrent.futures import ThreadPoolExecutor

from . import corners, ngspice
from .trim_bench import trim_and_hold

WORK = corners.ROOT / "runs" / "work" / "trim"


def trim_corner(corner):
    folder = WORK / corner["name"]
    return trim_and_hold(corners.header(corner), corners.netlist(folder), folder)


def steps(errors):
    return " ".join(f"{code}:{1e3 * value:.4f}" for code, value in errors.items())


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("-j", "--jobs", type=int, default=5, help="corners run at once")
    args = parser.parse_args(argv)
    started = time.time()
    chosen = corners.corners()
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        results = list(pool.map(trim_corner, chosen))

    rows = [[corner["name"], corner["process"], corner["vdd"], corner["temp"], trimmed.offset,
             f"{1e3 * values['offset_untrimmed']:.4f}", f"{1e3 * values['offset']:.4f}", trimmed.code,
             f"{1e3 * values['pedestal_untrimmed']:.4f}", f"{1e3 * values['pedestal']:.4f}", steps(trimmed.offsets),
             steps(trimmed.pedestals)]
            for corner, (trimmed, values) in zip(chosen, results)]
    corners.write_record("trim.csv", "thrensa/trim_corners.py (make trim)", f"{time.time() - started:.0f} s with {args.jobs} corners at once",
                         ["corner", "process", "vdd", "temp", "offset_code", "offset_untrimmed_mv", "offset_trimmed_mv", "code",
                          "pedestal_untrimmed_mv", "pedestal_trimmed_mv", "test_offsets_mv", "test_pedestals_mv"], rows)


if __name__ == "__main__":
    ngspice.main_or_exit(main, "trim")
