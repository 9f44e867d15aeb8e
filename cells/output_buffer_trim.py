"""Types the offset-trim units into cells/output_buffer.spice, between OFFSET TRIM UNITS and the next blank line."""

import re
import sys
from pathlib import Path

CELL = Path(__file__).with_name("output_buffer.spice")
MARKER = "* OFFSET TRIM UNITS"
NMOS = "sky130_fd_pr__nfet_g5v0d10v5"
UNIT = (0.42, 17.5)      # w and l in um
SWITCH = (0.42, 0.5)
BITS = 5
BALANCE = 2 ** (BITS - 1)


def device(name, drain, gate, source, body, model, size):
    width, length = size
    area = round(0.29 * width, 4)
    perimeter = round(2 * width + 0.58, 4)
    return (f"{name} {drain} {gate} {source} {body} {model} w={width:g} l={length:g} "
            f"ad={area:g} as={area:g} pd={perimeter:g} ps={perimeter:g}")


def units():
    lines = []
    for bit in range(BITS):
        for index in range(2 ** bit):
            name = f"{bit}_{index:02d}"
            lines.append(device(f"XTU{name}", f"up{name}", "vbn", "vss", "vss", NMOS, UNIT))
            lines.append(device(f"XSU{name}", "x", f"offset{bit}", f"up{name}", "vss", NMOS, SWITCH))
    for index in range(BALANCE):
        name = f"{index:02d}"
        lines.append(device(f"XTF{name}", f"fixed{name}", "vbn", "vss", "vss", NMOS, UNIT))
        lines.append(device(f"XSF{name}", "mirror", "vdd", f"fixed{name}", "vss", NMOS, SWITCH))
    return lines


def main():
    text = CELL.read_text()
    pattern = re.compile(rf"(?m)^{re.escape(MARKER)}\n(?:.*\S.*\n)*")
    if len(pattern.findall(text)) != 1:
        sys.exit(f"{CELL} has no single '{MARKER}' section")
    CELL.write_text(pattern.sub(lambda _: MARKER + "\n" + "\n".join(units()) + "\n", text))


if __name__ == "__main__":
    main()
