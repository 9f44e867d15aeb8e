"""The output buffer's offset and the headroom of XMX and of the auxiliary device on x at every offset code and corner, recorded in runs/buffer_codes.csv."""

import argparse
import re
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import column, corners, ngspice, trim

WORK = corners.ROOT / "runs" / "work" / "buffer_codes"
LEVEL = 1.65
CODES = range(trim.OFFSET_TOP + 1)
NMOS = "@m.xbuffer.{}.msky130_fd_pr__nfet_g5v0d10v5"
PMOS = "@m.xbuffer.{}.msky130_fd_pr__pfet_g5v0d10v5"
DEVICES = ("xmx", "aux")     # the mirror output and the auxiliary stack's device on x
INSTANCE = re.compile(r"(?mi)^(x\w+)\s+(\S+)\s+(\S+)\s+(\S+)\s+\S+\s+sky130_fd_pr__([np])fet_g5v0d10v5\b")
WANTED = ("offset_mv", "xmx_vds", "xmx_vdsat", "aux_vds", "aux_vdsat")
HEADER = ["corner", "process", "vdd_v", "temp_c", "code", "offset_mv", "xmx_vds_v", "xmx_vdsat_v", "xmx_margin_v",
          "aux_vds_v", "aux_vdsat_v", "aux_margin_v"]


def pins(code):
    return [f"Roffset{bit} offset{bit} {'vdd' if value else '0'} 10k"
            for bit, value in enumerate(trim.bits(code, trim.OFFSET_BITS))]


def probes(text):
    """XMX and the auxiliary device on x, by name in the schematic, or by their nets in an extraction."""
    body = text[text.lower().find(".subckt output_buffer"):]
    found = {name.lower(): (kind, (drain, gate, source)) for name, drain, gate, source, kind in INSTANCE.findall(body)}
    if "xmx" in found and "xab0a" in found:
        return {"xmx": NMOS.format("xmx"), "aux": PMOS.format("xab0a")}
    chosen = {}
    for name, (kind, (drain, gate, source)) in sorted(found.items(), key=lambda item: item[1][1][0] != "x"):
        if kind == "n" and gate == "mirror" and "x" in (drain, source) and "vss" in (drain, source):
            chosen.setdefault("xmx", NMOS.format(name))
        if kind == "p" and gate == "select" and "x" in (drain, source):
            chosen.setdefault("aux", PMOS.format(name))
    if set(chosen) != set(DEVICES):
        raise ngspice.SimulationError(f"the buffer netlist has no device for {', '.join(set(DEVICES) - set(chosen))}")
    return chosen


def deck(header, netlist, code, level=LEVEL, devices=None):
    """The buffer in unity gain into 20 pF, read from a transient because a failed .op would silently become one."""
    devices = devices or probes(Path(netlist).read_text())
    saved = [f"{device}[{quantity}]" for device in devices.values() for quantity in ("vds", "vdsat")]
    measures = [f"meas tran {name}_{quantity} avg {device}[{quantity}] from=8u to=10u"
                for name, device in devices.items() for quantity in ("vds", "vdsat")]
    return "\n".join([
        f"* output buffer offset at code {code}, {level:g} V",
        header.rstrip(),
        f".include {netlist}",
        "",
        "VDD vdd 0 pwl(0 0 1u {vdd})",
        column.bias_parameter(),
        "IREF vdd ibias pwl(0 0 1u {ibias})",
        "Xbias ibias vbn vbp vdd 0 bias",
        f"VIN inp 0 {level:g}",
        *pins(code),
        "Xbuffer inp line line vbn vbp offset0 offset1 offset2 offset3 offset4 vdd 0 output_buffer",
        "CLINE line 0 20p",
        "",
        ".control",
        f"save v(line) v(inp) {' '.join(saved)}",
        "tran 10n 10u",
        "meas tran line_mean avg v(line) from=8u to=10u",
        "meas tran input_mean avg v(inp) from=8u to=10u",
        *measures,
        "let offset_mv = 1e3*(line_mean - input_mean)",
        "echo offset_mv = $&offset_mv",
        ".endc",
        ".end",
    ]) + "\n"


def read(figures):
    """Offset in mV, and V_DS, V_dsat and their difference in V of XMX and of the auxiliary device on x."""
    values = {name: figures[name][-1] for name in WANTED}
    result = dict(offset_mv=values["offset_mv"])
    for name in DEVICES:
        # An extracted device may list its drain and source the other way round, which flips the signs.
        vds, vdsat = abs(values[f"{name}_vds"]), abs(values[f"{name}_vdsat"])
        result.update({f"{name}_vds_v": vds, f"{name}_vdsat_v": vdsat, f"{name}_margin_v": vds - vdsat})
    return result


def parse(text):
    """read() of one run's printed output; a missing, failed or garbled figure raises."""
    return read(ngspice.parse(text, WANTED))


def measure(header, netlist, code, folder):
    # Each code runs in a folder of its own. Runs that shared the corner's folder rewrote its .spiceinit
    # while another ngspice read it, which lost ngbehavior=hsa and moved one code at ff_hot by 1.4 mV.
    name = f"code{code:02d}"
    return read(ngspice.run(deck(header, netlist, code), Path(folder) / name, name, WANTED))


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
             *(f"{values[field]:.4f}" for field in HEADER[5:])]
            for (corner, code), values in zip(points, results)]
    note = (f"{time.time() - started:.0f} s with {args.jobs} runs at once, output buffer in unity gain "
            f"into 20 pF at {LEVEL} V, every code at each corner's supply and temperature, xmx columns for one finger "
            f"of XMX and aux columns for the auxiliary stack's device on x (one finger of XAB0a)")
    corners.write_record("buffer_codes.csv", "thrensa/buffer_codes.py (make buffer-codes)", note, HEADER, rows)


if __name__ == "__main__":
    ngspice.main_or_exit(main, "buffer codes")
