"""The trim bench: trim at test, then the pedestal at the corner's own supply and temperature."""

import os
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import column, ngspice, trim

MID_SCALE = 8


def environment():
    try:
        return Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"]), Path(os.environ["SIGNOFF_DIR"])
    except KeyError as missing:
        raise ngspice.SimulationError(f"{missing.args[0]} is not set: run this bench through signoff") from None


def trim_at_test(header, netlist, folder):
    """The code found at the corner's process with 5.0 V and 27 C, and the pedestals seen on the way."""
    test = column.test_header(header)
    return trim.find_code(lambda code: column.pedestal(test, netlist, code, folder, f"trim_code{code:02d}"))


def trim_and_hold(header, netlist, folder, jobs=1):
    """Trim at test, then the pedestal at the corner's own conditions: (code, trimmed, untrimmed, test pedestals)."""
    code, steps = trim_at_test(header, netlist, folder)
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        trimmed, untrimmed = pool.map(lambda chosen: column.pedestal(header, netlist, chosen, folder, f"corner_code{chosen:02d}"),
                                      (code, MID_SCALE))
    return code, trimmed, untrimmed, steps


def main():
    header_path, netlist, folder = environment()
    code, trimmed, untrimmed, steps = trim_and_hold(header_path.read_text(), netlist, folder, jobs=2)
    for step, value in steps.items():
        print(f"* test pedestal at code {step}: {1e3 * value:.4f} mV")
    print(f"trim_code = {code}")
    print(f"pedestal_mv = {1e3 * trimmed:.5f}")
    print(f"pedestal_untrimmed_mv = {1e3 * untrimmed:.5f}")


if __name__ == "__main__":
    ngspice.main_or_exit(main, "trim bench")
