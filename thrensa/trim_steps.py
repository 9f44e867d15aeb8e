"""The trim-step bench: the pedestal at 1.65 V under test conditions at each of the 16 codes."""

import os
from concurrent.futures import ThreadPoolExecutor

from . import column, ngspice, trim
from .trim_bench import environment


def steps(pedestals):
    """Steps between neighbouring codes, in code order, from a list of pedestals by code."""
    if len(pedestals) != trim.TOP + 1:
        raise ValueError(f"{len(pedestals)} pedestals for {trim.TOP + 1} codes")
    return [upper - lower for lower, upper in zip(pedestals, pedestals[1:])]


def main():
    header_path, netlist, folder = environment()
    test = column.test_header(header_path.read_text())
    codes = range(trim.TOP + 1)
    with ThreadPoolExecutor(max_workers=int(os.environ.get("THRENSA_JOBS", "2"))) as pool:
        pedestals = list(pool.map(lambda code: column.pedestal(test, netlist, (code, trim.OFFSET_MID), folder,
                                                               f"step_code{code:02d}"), codes))
    for code, value in zip(codes, pedestals):
        print(f"* test pedestal at code {code}: {1e3 * value:.4f} mV")
    for code, value in zip(codes[1:], steps(pedestals)):
        print(f"* code {code - 1} to {code}")
        print(f"trim_step_mv = {1e3 * value:.5f}")


if __name__ == "__main__":
    ngspice.main_or_exit(main, "trim-step bench")
