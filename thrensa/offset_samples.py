"""The column's offset before and after trim at test, over fixed-seed mismatch samples at tt, in runs/offset_samples.csv."""

import argparse
import time
from concurrent.futures import ThreadPoolExecutor

from . import column, corners, ngspice, trim
from .offset_bench import LEVELS
from .trim_bench import trim_at_test

WORK = corners.ROOT / "runs" / "work" / "offset_samples"
HEADER = ["sample", "offset_code", "trim_code", "video_v", "offset_untrimmed_mv", "offset_trimmed_mv"]


def sample(seed):
    """Both trims at test on one mismatch sample, then line less video in track at each level, mid-scale and trimmed."""
    folder = WORK / f"sample_{seed:02d}"
    header = corners.header(corners.typical(), seed=seed, mismatch=True)
    netlist = corners.netlist(folder)
    trimmed = trim_at_test(header, netlist, folder)
    untrimmed = column.offset(header, netlist, (trimmed.code, trim.OFFSET_MID), folder, "levels_mid_scale", LEVELS)
    final = column.offset(header, netlist, trimmed.codes, folder, "levels_trimmed", LEVELS)
    return [[seed, trimmed.offset, trimmed.code, level, f"{1e3 * before:.4f}", f"{1e3 * after:.4f}"]
            for level, before, after in zip(LEVELS, untrimmed, final)]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("-n", "--samples", type=int, default=20, help="mismatch samples, seeds 1 to N")
    parser.add_argument("-j", "--jobs", type=int, default=8, help="samples run at once")
    args = parser.parse_args(argv)
    started = time.time()
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        rows = [row for rows in pool.map(sample, range(1, args.samples + 1)) for row in rows]
    corners.write_record("offset_samples.csv", "thrensa/offset_samples.py (make offset-samples)",
                         f"{time.time() - started:.0f} s with {args.jobs} samples at once, tt",
                         HEADER, rows, mismatch=f"mismatch seeds 1 to {args.samples}")


if __name__ == "__main__":
    ngspice.main_or_exit(main, "offset samples")
