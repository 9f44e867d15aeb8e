"""Types the offset-trim ladder and tap selector into cells/output_buffer.spice, between OFFSET TRIM UNITS and the next blank line."""

import re
import sys
from pathlib import Path

CELL = Path(__file__).with_name("output_buffer.spice")
MARKER = "* OFFSET TRIM UNITS"
NMOS = "sky130_fd_pr__nfet_g5v0d10v5"
PMOS = "sky130_fd_pr__pfet_g5v0d10v5"
RESISTOR = "sky130_fd_pr__res_high_po_0p69"
RUNG_LENGTH = 11.4       # um, about 6.4 kohm
RUNGS = 131              # ladder units from vref to vss
FIRST_TAP = 80           # ladder node of tap 0, counted up from vss
SWITCH = (0.42, 0.5)     # w and l in um
INVERTER_PMOS = (0.84, 0.5)
BITS = 5
TAPS = 1 << BITS


def device(name, drain, gate, source, body, model, size):
    width, length = size
    area = round(0.29 * width, 4)
    perimeter = round(2 * width + 0.58, 4)
    return (f"{name} {drain} {gate} {source} {body} {model} w={width:g} l={length:g} "
            f"ad={area:g} as={area:g} pd={perimeter:g} ps={perimeter:g}")


def rung(index):
    if index == 0:
        return "vss"
    if index == RUNGS:
        return "vref"
    if FIRST_TAP <= index < FIRST_TAP + TAPS:
        return f"tap{index - FIRST_TAP:02d}"
    return f"rung{index:03d}"


MIDDLE = FIRST_TAP + TAPS // 2 - 1   # the rung from tap 15 to tap 16, split at its middle for the reference


def ladder():
    """Equal rungs, except that the rung from tap 15 to tap 16 is two halves, each of two rungs in parallel.

    The halves meet at tapmid, the auxiliary pair's reference, which puts the codes' centre at 15.5:
    15.5 steps each way, where a reference on tap 16 left 16 below and only 15 above.
    """
    lines = []
    for index in range(RUNGS):
        top, bottom = rung(index + 1), rung(index)
        if index == MIDDLE:
            for half, (upper, lower) in enumerate(((top, "tapmid"), ("tapmid", bottom))):
                lines += [f"XRL{index:03d}{half}{copy} {upper} {lower} vss {RESISTOR} l={RUNG_LENGTH:g}" for copy in "ab"]
        else:
            lines.append(f"XRL{index:03d} {top} {bottom} vss {RESISTOR} l={RUNG_LENGTH:g}")
    return lines


def inverters():
    lines = []
    for bit in range(BITS):
        lines.append(device(f"XIP{bit}", f"offsetb{bit}", f"offset{bit}", "vdd", "vdd", PMOS, INVERTER_PMOS))
        lines.append(device(f"XIN{bit}", f"offsetb{bit}", f"offset{bit}", "vss", "vss", NMOS, SWITCH))
    return lines


def selector():
    """A binary tree of NMOS switches from the 32 taps to the select node, bit 0 at the taps."""
    lines = []
    inputs = [f"tap{tap:02d}" for tap in range(TAPS)]
    for bit in range(BITS):
        outputs = [f"pick{bit}_{index:02d}" for index in range(len(inputs) // 2)] if bit < BITS - 1 else ["select"]
        for index, output in enumerate(outputs):
            low, high = inputs[2 * index], inputs[2 * index + 1]
            lines.append(device(f"XSL{bit}_{index:02d}", output, f"offsetb{bit}", low, "vss", NMOS, SWITCH))
            lines.append(device(f"XSH{bit}_{index:02d}", output, f"offset{bit}", high, "vss", NMOS, SWITCH))
        inputs = outputs
    return lines


def units():
    return ladder() + inverters() + selector()


def main():
    text = CELL.read_text()
    pattern = re.compile(rf"(?m)^{re.escape(MARKER)}\n(?:.*\S.*\n)*")
    if len(pattern.findall(text)) != 1:
        sys.exit(f"{CELL} has no single '{MARKER}' section")
    CELL.write_text(pattern.sub(lambda _: MARKER + "\n" + "\n".join(units()) + "\n", text))


if __name__ == "__main__":
    main()
