"""The offset trim's span from code 0 to code 31 on the buffer alone, against the same process at 27 C and 5.0 V."""

from . import column, ngspice, trim
from .trim_bench import environment

LEVELS = (column.LOW, column.TRIM_VIDEO, column.HIGH)
DWELL = 10e-6                 # each input level, s
WINDOW = 2e-6                 # read at the end of each dwell, s
CODES = {"bottom": 0, "top": trim.OFFSET_TOP}


def _pins(name, code):
    return [f"R{name}{bit} {name}{bit} {'vdd' if value else '0'} 10k"
            for bit, value in enumerate(trim.bits(code, trim.OFFSET_BITS))]


def _input(levels):
    points = [(0, levels[0])]
    for index, level in enumerate(levels[1:], 1):
        points += [(index * DWELL, levels[index - 1]), (index * DWELL + column.EDGE, level)]
    return "PWL(" + " ".join(f"{time:.6g} {volts:g}" for time, volts in points) + ")"


def wanted(levels=LEVELS):
    return [f"{name}_{index}" for index in range(len(levels)) for name in ("input", *CODES)]


def deck(header, netlist, levels=LEVELS):
    """Two buffers in unity gain into 20 pF, one at each end code, each with its own bias cell.

    The offsets are read from a transient because a failed operating point would silently become one.
    """
    lines = [f"* offset trim span, codes {CODES['bottom']} and {CODES['top']}", header.rstrip(), f".include {netlist}", "",
             "VDD vdd 0 pwl(0 0 1u {vdd})", column.bias_parameter(), f"VIN inp 0 {_input(levels)}"]
    for name, code in CODES.items():
        pins = " ".join(f"{name}{bit}" for bit in range(trim.OFFSET_BITS))
        lines += [f"IREF{code} vdd ibias{code} pwl(0 0 1u {{ibias}})",
                  f"Xbias{code} ibias{code} vbn{code} vbp{code} vdd 0 bias",
                  *_pins(name, code),
                  f"Xbuffer{code} inp line{code} line{code} vbn{code} vbp{code} {pins} vdd 0 output_buffer",
                  f"Cline{code} line{code} 0 20p"]
    measures = []
    for index in range(len(levels)):
        start, stop = (index + 1) * DWELL - WINDOW, (index + 1) * DWELL
        measures.append(f"meas tran input_{index} avg v(inp) from={start:.6g} to={stop:.6g}")
        measures += [f"meas tran {name}_{index} avg v(line{code}) from={start:.6g} to={stop:.6g}" for name, code in CODES.items()]
    lines += ["", ".control", "save v(inp) " + " ".join(f"v(line{code})" for code in CODES.values()),
              f"tran 10n {len(levels) * DWELL:.6g}", *measures, ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read(figures, levels=LEVELS):
    """Span from code 0 to code 31 at each level, in volts; a span that is not positive raises."""
    spans = []
    for index, level in enumerate(levels):
        bottom, top = (figures[f"{name}_{index}"][-1] - figures[f"input_{index}"][-1] for name in CODES)
        if top - bottom <= 0:
            raise ngspice.SimulationError(f"code {CODES['top']} is not above code {CODES['bottom']} at {level:g} V")
        spans.append(top - bottom)
    return spans


def parse(text, levels=LEVELS):
    return read(ngspice.parse(text, wanted(levels)), levels)


def spans(header, netlist, folder, name, levels=LEVELS):
    return read(ngspice.run(deck(header, netlist, levels), folder / name, name, wanted(levels)), levels)


def drift(span, reference):
    """The span's change from its reference, in percent."""
    if reference <= 0:
        raise ngspice.SimulationError(f"reference span {reference:g} V is not positive")
    return 100 * (span / reference - 1)


def main():
    header_path, netlist, folder = environment()
    header = header_path.read_text()
    own = spans(header, netlist, folder, "corner")
    reference = spans(column.test_header(header), netlist, folder, "test")
    for level, span, base in zip(LEVELS, own, reference):
        print(f"* span at {level:g} V: {1e3 * span:.4f} mV, {1e3 * base:.4f} mV at 27 C and 5.0 V, "
              f"mean step {1e3 * span / trim.OFFSET_TOP:.4f} mV")
        print(f"span_drift_pct = {drift(span, base):.4f}")


if __name__ == "__main__":
    ngspice.main_or_exit(main, "trim span bench")
