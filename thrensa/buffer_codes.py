"""The output buffer's offset and XMX's headroom at every offset code and corner, recorded in runs/buffer_codes.csv."""

import argparse
import time
from concurrent.futures import ThreadPoolExecutor

from . import corners, ngspice, trim

WORK = corners.ROOT / "runs" / "work" / "buffer_codes"
LEVEL = 1.65
CODES = range(trim.OFFSET_TOP + 1)
DEVICE = "@m.xbuffer.{}.msky130_fd_pr__nfet_g5v0d10v5"
XMX = DEVICE.format("xmx")
WANTED = ("offset_mv", "xmx_vds", "xmx_vdsat")
UNIT_WANTED = ("unit_vds", "unit_vdsat")
HEADER = ["corner", "process", "vdd_v", "temp_c", "code", "offset_mv", "xmx_vds_v", "xmx_vdsat_v", "xmx_margin_v",
          "unit_vds_v", "unit_vdsat_v", "unit_margin_v"]


def pins(code):
    if code not in CODES:
        raise ValueError(f"offset code {code} is outside 0 to {CODES[-1]}")
    return [f"Roffset{bit} offset{bit} {'vdd' if code >> bit & 1 else '0'} 10k" for bit in range(trim.OFFSET_BITS)]


def unit(code):
    """The first trim unit of the highest bit that is set, which sinks from x, or None at code 0."""
    return DEVICE.format(f"xtu{code.bit_length() - 1}_00") if code else None


def wanted(code):
    return WANTED + (UNIT_WANTED if unit(code) else ())


def deck(header, netlist, code, level=LEVEL):
    """The buffer in unity gain into 20 pF, read from a transient because a failed .op would silently become one."""
    sink = unit(code)
    probes = [f"{XMX}[vds]", f"{XMX}[vdsat]"] + ([f"{sink}[vds]", f"{sink}[vdsat]"] if sink else [])
    measures = [f"meas tran xmx_vds avg {XMX}[vds] from=8u to=10u",
                f"meas tran xmx_vdsat avg {XMX}[vdsat] from=8u to=10u"]
    if sink:
        measures += [f"meas tran unit_vds avg {sink}[vds] from=8u to=10u",
                     f"meas tran unit_vdsat avg {sink}[vdsat] from=8u to=10u"]
    return "\n".join([
        f"* output buffer offset at code {code}, {level:g} V",
        header.rstrip(),
        f".include {netlist}",
        "",
        "VDD vdd 0 pwl(0 0 1u {vdd})",
        "IREF vdd ibias pwl(0 0 1u 10u)",
        "Xbias ibias vbn vbp vdd 0 bias",
        f"VIN inp 0 {level:g}",
        *pins(code),
        "Xbuffer inp line line vbn vbp offset0 offset1 offset2 offset3 offset4 vdd 0 output_buffer",
        "CLINE line 0 20p",
        "",
        ".control",
        f"save v(line) v(inp) {' '.join(probes)}",
        "tran 10n 10u",
        "meas tran line_mean avg v(line) from=8u to=10u",
        "meas tran input_mean avg v(inp) from=8u to=10u",
        *measures,
        "let offset_mv = 1e3*(line_mean - input_mean)",
        "echo offset_mv = $&offset_mv",
        ".endc",
        ".end",
    ]) + "\n"


def read(figures, code):
    """Offset in mV, and V_DS, V_dsat and their difference in V of XMX and of a trim unit on x (None at code 0)."""
    values = {name: figures[name][-1] for name in wanted(code)}
    result = dict(offset_mv=values["offset_mv"], xmx_vds_v=values["xmx_vds"], xmx_vdsat_v=values["xmx_vdsat"],
                  xmx_margin_v=values["xmx_vds"] - values["xmx_vdsat"], unit_vds_v=None, unit_vdsat_v=None,
                  unit_margin_v=None)
    if unit(code):
        result.update(unit_vds_v=values["unit_vds"], unit_vdsat_v=values["unit_vdsat"],
                      unit_margin_v=values["unit_vds"] - values["unit_vdsat"])
    return result


def parse(text, code):
    """read() of one run's printed output; a missing, failed or garbled figure raises."""
    return read(ngspice.parse(text, wanted(code)), code)


def measure(header, netlist, code, folder):
    return read(ngspice.run(deck(header, netlist, code), folder, f"code{code:02d}", wanted(code)), code)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("-j", "--jobs", type=int, default=2, help="ngspice runs at once")
    args = parser.parse_args(argv)
    started = time.time()
    chosen = corners.corners()
    setups = corners.setups(WORK)

    points = [(corner, code) for corner in chosen for code in CODES]

    def run(point):
        corner, code = point
        header, netlist, folder = setups[corner["name"]]
        return measure(header, netlist, code, folder)

    with ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
        results = list(pool.map(run, points))

    rows = [[corner["name"], corner["process"], corner["vdd"], corner["temp"], code,
             *("" if values[field] is None else f"{values[field]:.4f}" for field in HEADER[5:])]
            for (corner, code), values in zip(points, results)]
    note = (f"{time.time() - started:.0f} s with {args.jobs} runs at once, output buffer schematic in unity gain "
            f"into 20 pF at {LEVEL} V, every code at each corner's supply and temperature, unit columns for the "
            f"first unit of the highest bit set (none at code 0)")
    corners.write_record("buffer_codes.csv", "thrensa/buffer_codes.py (make buffer-codes)", note, HEADER, rows)


if __name__ == "__main__":
    ngspice.main_or_exit(main, "buffer codes")
