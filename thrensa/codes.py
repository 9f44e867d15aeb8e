"""The pedestal at 1.65 V under test conditions at every trim code and corner, recorded in runs/codes.csv."""

import argparse
import time
from concurrent.futures import ThreadPoolExecutor

from . import column, corners, ngspice, trim

WORK = corners.ROOT / "runs" / "work" / "codes"
HEADER = ["corner", "process", "code", "pedestal_mv"]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("-j", "--jobs", type=int, default=3, help="ngspice runs at once")
    args = parser.parse_args(argv)
    started = time.time()
    chosen = corners.corners()
    setups = corners.setups(WORK, column.test_header)

    points = [(corner["name"], code) for corner in chosen for code in range(trim.TOP + 1)]

    def measure(point):
        name, code = point
        header, netlist, folder = setups[name]
        return column.pedestal(header, netlist, (code, trim.OFFSET_MID), folder, f"code{code:02d}")

    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        pedestals = list(pool.map(measure, points))

    process = {corner["name"]: corner["process"] for corner in chosen}
    rows = [[name, process[name], code, f"{1e3 * value:.4f}"]
            for (name, code), value in zip(points, pedestals)]
    corners.write_record("codes.csv", "thrensa/codes.py (make codes)",
                         f"{time.time() - started:.0f} s with {args.jobs} runs at once, every code at {column.TEST_VDD} V and "
                         f"{column.TEST_TEMP} C with each corner's process", HEADER, rows)


if __name__ == "__main__":
    ngspice.main_or_exit(main, "codes")
