"""The trim bench: trim at test, then the pedestal and the offset at the corner's own supply and temperature."""

import os
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from . import column, ngspice, trim

MID_SCALE = 8


@dataclass(frozen=True)
class Trimmed:
    """The two codes set at test, with the errors measured on the way to them, in volts by code."""

    code: int
    offset: int
    pedestals: dict = field(default_factory=dict)
    offsets: dict = field(default_factory=dict)

    @property
    def codes(self):
        return self.code, self.offset


def environment():
    try:
        return Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"]), Path(os.environ["SIGNOFF_DIR"])
    except KeyError as missing:
        raise ngspice.SimulationError(f"{missing.args[0]} is not set: run this bench through signoff") from None


def trim_at_test(header, netlist, folder):
    """Both codes at the corner's process with 5.0 V and 27 C.

    The buffer's offset is trimmed first, in track, where the line less the video is the offset
    alone. The switch is trimmed next, at that offset code; its pedestal is a difference of two
    line reads, so the offset cancels in it.
    """
    test = column.test_header(header)
    offset, offsets = trim.find_code(
        lambda chosen: column.offset(test, netlist, (MID_SCALE, chosen), folder, f"offset_code{chosen:02d}")[0],
        trim.OFFSET_BITS)
    code, pedestals = trim.find_code(
        lambda chosen: column.pedestal(test, netlist, (chosen, offset), folder, f"trim_code{chosen:02d}"))
    return Trimmed(code, offset, pedestals, offsets)


def trim_and_hold(header, netlist, folder, jobs=1):
    """Trim at test, then the pedestal and the offset at the corner's own conditions, trimmed and at mid-scale."""
    trimmed = trim_at_test(header, netlist, folder)
    runs = {
        "pedestal": lambda: column.pedestal(header, netlist, trimmed.codes, folder, "corner_pedestal_trimmed"),
        "pedestal_untrimmed": lambda: column.pedestal(header, netlist, (MID_SCALE, trimmed.offset), folder,
                                                      "corner_pedestal_mid_scale"),
        "offset": lambda: column.offset(header, netlist, trimmed.codes, folder, "corner_offset_trimmed")[0],
        "offset_untrimmed": lambda: column.offset(header, netlist, (trimmed.code, trim.OFFSET_MID), folder,
                                                  "corner_offset_mid_scale")[0],
    }
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        values = dict(zip(runs, pool.map(lambda run: run(), runs.values())))
    return trimmed, values


def main():
    header_path, netlist, folder = environment()
    trimmed, values = trim_and_hold(header_path.read_text(), netlist, folder, jobs=2)
    for code, value in trimmed.offsets.items():
        print(f"* test offset at offset code {code}: {1e3 * value:.4f} mV")
    for code, value in trimmed.pedestals.items():
        print(f"* test pedestal at code {code}: {1e3 * value:.4f} mV")
    print(f"offset_code = {trimmed.offset}")
    print(f"trim_code = {trimmed.code}")
    for name, value in values.items():
        print(f"{name}_mv = {1e3 * value:.5f}")


if __name__ == "__main__":
    ngspice.main_or_exit(main, "trim bench")
