"""The trimmed-offset bench: both trims at test, then line less video in track at the ends and middle of the range."""

from . import column, ngspice, trim
from .trim_bench import environment, trim_at_test

LEVELS = (column.LOW, column.TRIM_VIDEO, column.HIGH)


def main():
    header_path, netlist, folder = environment()
    header = header_path.read_text()
    trimmed = trim_at_test(header, netlist, folder)
    offsets = column.offset(header, netlist, trimmed.codes, folder, "offset_levels", LEVELS)
    print(f"offset_code = {trimmed.offset}")
    print(f"trim_code = {trimmed.code}")
    print(f"offset_untrimmed_mv = {1e3 * trimmed.offsets[trim.OFFSET_MID]:.5f}")
    for level, value in zip(LEVELS, offsets):
        print(f"* line less video at {level:g} V")
        print(f"offset_trimmed_mv = {1e3 * value:.5f}")


if __name__ == "__main__":
    ngspice.main_or_exit(main, "trimmed-offset bench")
