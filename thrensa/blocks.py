"""Block runs that give the column model its parameters: hold node, switch, hold capacitance and output buffer."""

import math
from pathlib import Path

from . import column, ngspice, trim

# HOLD RUN TIMING
TRACK_END = 0.3e-6            # track falls, hold node isolated at the start level
VIDEO_MOVE = 0.35e-6          # video moves from the start level to the target
STROBE = 0.5e-6               # clk rises and samples the target
SETTLED = 1.5e-6              # hold node read this long after the strobe, once the buffer has settled
READ_DELAY = 5e-9             # pedestal read this long after SMP has fallen


def _averages(*reads):
    return [f"meas tran {name} avg v(xdut.hold) from={start:.6g} to={start + column.WINDOW:.6g}" for name, start in reads]


def hold_deck(header, netlist, codes, start, target, double=False):
    """Core and output buffer, driven by the sampling path: the hold node from start to target.

    Track holds SMP high from power-up, so the hold node and the line begin settled at the start
    level. The strobe then samples the target while the buffer is still at the start, so the switch
    opens in the middle of the slew, as in a pixel write.

    The strobe is one interval wide in both modes. The video moves to the far end at the end of the
    column's own interval: one interval after the strobe's rise, or two in double mode, where the
    strobe comes one interval before the column's own.
    """
    own_end = STROBE + (2 if double else 1) * column.INTERVAL
    video = column._video_steps([(0, start), (VIDEO_MOVE, target), (own_end, column.far_end(target))])
    track = f"PWL(0 {{vdd}} {TRACK_END:.6g} {{vdd}} {TRACK_END + column.EDGE:.6g} 0)"
    clk = f"PULSE(0 {{vdd}} {STROBE:.6g} {column.EDGE:.6g} {column.EDGE:.6g} {column.INTERVAL - column.EDGE:.6g} 1)"
    stop = STROBE + SETTLED + column.WINDOW
    measures = [
        ".save v(vdd) v(xdut.hold) v(xdut.xcore.smp)",
        ".control",
        "run",
        "let half = 0.5 * v(vdd)[0]",
        f"meas tran smp_rise when v(xdut.xcore.smp)=$&half rise=1 from={STROBE:.6g}",
        f"meas tran smp_fall when v(xdut.xcore.smp)=$&half fall=1 from={STROBE:.6g}",
        "let pedestal_read = smp_fall + " + f"{READ_DELAY:.6g}",
        "meas tran hold_off find v(xdut.hold) at=$&pedestal_read",
        *_averages(("hold_isolated", VIDEO_MOVE - 2 * column.WINDOW), ("hold_before", STROBE - 2 * column.WINDOW),
                   ("hold_end", stop - column.WINDOW)),
        f"let smp_delay = smp_rise - {STROBE + column.EDGE / 2:.6g}",
        "let smp_width = smp_fall - smp_rise",
        "print smp_delay smp_width",
        ".endc",
    ]
    mode = ", double mode" if double else ""
    return column._deck(f"hold run, {target:g} V from {start:g} V, codes {codes[0]} and {codes[1]}{mode}", header, netlist,
                        codes, video, track, clk, stop, measures, double=double)


def hold_run(header, netlist, codes, start, target, folder, double=False):
    """Hold-node voltages and SMP timing of one hold run, in volts and seconds."""
    name = f"hold_{'double_' if double else ''}code{codes[0]:02d}_{start:g}_to_{target:g}".replace(".", "p")
    wanted = ("hold_isolated", "hold_before", "hold_off", "hold_end", "smp_delay", "smp_width")
    figures = ngspice.run(hold_deck(header, netlist, codes, start, target, double), Path(folder) / name, name, wanted)
    return {key: figures[key][-1] for key in wanted}


# SWITCH AND HOLD NODE

def _opening(title, header, netlist):
    """Title, corner, blocks, supply and bias cell of a block run."""
    return [f"* {title}", header.rstrip(), f".include {netlist}", "Vdd vdd 0 {vdd}", column.bias_parameter(),
            "Iref vdd ibias {ibias}", "Xbias ibias vbn vbp vdd 0 bias"]


def _pins(name, code, width):
    """Static code pins held at the rails, bit 0 first."""
    return [f"V{name}{bit} {name}{bit} 0 {'{vdd}' if value else '0'}" for bit, value in enumerate(trim.bits(code, width))]


OFFSET_PINS = " ".join(f"offset{bit}" for bit in range(trim.OFFSET_BITS))


def _core_deck(title, header, netlist, codes, sampling, analysis):
    """The core and the output buffer with the sampling inputs held, SMP high when sampling."""
    a, b = ("0", "{vdd}") if sampling else ("{vdd}", "0")
    lines = [
        *_opening(title, header, netlist),
        f"Va a 0 {a}",
        f"Vb b 0 {b}",
        *_pins("trim", codes[0], trim.BITS),
        *_pins("offset", codes[1], trim.OFFSET_BITS),
        "Xcore a b trim0 trim1 trim2 trim3 video hold vdd 0 core",
        f"Xout hold line line vbn vbp {OFFSET_PINS} vdd 0 output_buffer",
        "Cline line 0 20p",
        *analysis,
        ".end",
    ]
    return "\n".join(lines) + "\n"


def on_resistance(header, netlist, codes, folder, videos):
    """Switch on-resistance in ohms at each video level, from a 1 uA test current out of the hold node."""
    analysis = [
        "Vvideo video 0 1.65",
        "Itest hold 0 1u",
        ".control",
        "foreach level " + " ".join(f"{video:g}" for video in videos),
        "  alter vvideo $level",
        "  op",
        "  let ron = (v(video) - v(hold)) / 1u",
        "  echo ron_video = $level",
        "  print ron",
        "end",
        ".endc",
    ]
    name = f"ron_code{codes[0]:02d}"
    figures = ngspice.run(_core_deck("switch on-resistance", header, netlist, codes, True, analysis), Path(folder) / name,
                          name, ("ron_video", "ron"))
    if figures["ron_video"] != [float(f"{video:g}") for video in videos] or len(figures["ron"]) != len(videos):
        raise ngspice.SimulationError(f"{name}: {len(figures['ron'])} resistances for {len(videos)} video levels")
    return list(zip(videos, figures["ron"]))


def hold_capacitance(header, netlist, codes, folder, video=column.TRIM_VIDEO, frequency=10e6):
    """Capacitance of the isolated hold node in farads, from its impedance at 10 MHz with the switch open."""
    analysis = [
        f"Vvideo video 0 {video:g}",
        "Rleak hold video 1g",
        "Itest 0 hold dc 0 ac 1",
        ".control",
        f"ac lin 1 {frequency:g} {frequency:g}",
        f"let c_hold = imag(1 / v(hold)) / (2 * pi * {frequency:g})",
        "print c_hold",
        ".endc",
    ]
    name = f"c_hold_code{codes[0]:02d}"
    figures = ngspice.run(_core_deck("hold-node capacitance", header, netlist, codes, False, analysis), Path(folder) / name,
                          name, ("c_hold",))
    return figures["c_hold"][-1]


# OUTPUT BUFFER ALONE

def _buffer_deck(title, header, netlist, offset, source, analysis):
    lines = [
        *_opening(title, header, netlist),
        *_pins("offset", offset, trim.OFFSET_BITS),
        f"Vin drive 0 {source}",
        "Rsource drive inp 1k",
        "Chold inp 0 1p",
        f"Xout inp line0 line0 vbn vbp {OFFSET_PINS} vdd 0 output_buffer",
        *column.LINE_LADDER,
        *analysis,
        ".end",
    ]
    return "\n".join(lines) + "\n"


def buffer_offset(header, netlist, offset, folder, levels):
    """Line less input at each DC input level, in volts, at one offset code."""
    analysis = [
        ".control",
        "foreach level " + " ".join(f"{level:g}" for level in levels),
        "  alter vin $level",
        "  op",
        "  let offset = v(line0) - v(inp)",
        "  echo offset_input = $level",
        "  print offset",
        "end",
        ".endc",
    ]
    name = f"buffer_offset_code{offset:02d}"
    figures = ngspice.run(_buffer_deck("output buffer offset", header, netlist, offset, "1.65", analysis), Path(folder) / name,
                          name, ("offset_input", "offset"))
    if len(figures["offset"]) != len(levels):
        raise ngspice.SimulationError(f"{name}: {len(figures['offset'])} offsets for {len(levels)} levels")
    return list(zip(levels, figures["offset"]))


STEP_START, STEP_BACK, SMALL_STEP, STEP_STOP = 0.2e-6, 2.7e-6, 5.2e-6, 6.2e-6
SMALL = 0.02                  # V, a step small enough that the buffer never slews


def buffer_slew(header, netlist, offset, folder):
    """Slew rates up and down (V/s) and the settling time constant (s) of the output buffer into the line.

    The slew rates come from a 0.8 to 2.8 V step and back, between 20 % and 80 % of the step. The
    time constant comes from a 20 mV step, which the buffer follows without slewing, as the 10 %
    to 90 % time over ln 9.
    """
    low, high = column.LOW, column.HIGH
    source = (f"PWL(0 {low} {STEP_START:.6g} {low} {STEP_START + column.EDGE:.6g} {high} {STEP_BACK:.6g} {high} "
              f"{STEP_BACK + column.EDGE:.6g} {low} {SMALL_STEP:.6g} {low} {SMALL_STEP + column.EDGE:.6g} {low + SMALL})")
    analysis = [
        ".save v(line0)",
        f".tran 1n {STEP_STOP:.6g}",
        ".control",
        "run",
        *[f"meas tran {name} avg v(line0) from={at - 2 * column.WINDOW:.6g} to={at - column.WINDOW:.6g}"
          for name, at in (("rise_final", STEP_BACK), ("fall_final", SMALL_STEP), ("small_final", STEP_STOP))],
        "let rise_span = rise_final - fall_final",
        "let small_span = small_final - fall_final",
        *[f"let {name} = {expression}" for name, expression in (
            ("up20", "fall_final + 0.2 * rise_span"), ("up80", "fall_final + 0.8 * rise_span"),
            ("down20", "rise_final - 0.2 * rise_span"), ("down80", "rise_final - 0.8 * rise_span"),
            ("small10", "fall_final + 0.1 * small_span"), ("small90", "fall_final + 0.9 * small_span"))],
        *[f"meas tran t_{name} when v(line0)=$&{name} {edge}=1 from={start:.6g}"
          for name, edge, start in (("up20", "rise", STEP_START), ("up80", "rise", STEP_START),
                                    ("down20", "fall", STEP_BACK), ("down80", "fall", STEP_BACK),
                                    ("small10", "rise", SMALL_STEP), ("small90", "rise", SMALL_STEP))],
        "let slew_rise = 0.6 * rise_span / (t_up80 - t_up20)",
        "let slew_fall = 0.6 * rise_span / (t_down80 - t_down20)",
        "let tau_line = (t_small90 - t_small10) / ln(9)",
        "print slew_rise slew_fall tau_line",
        ".endc",
    ]
    name = "buffer_slew"
    wanted = ("slew_rise", "slew_fall", "tau_line")
    figures = ngspice.run(_buffer_deck("output buffer step", header, netlist, offset, source, analysis), Path(folder) / name,
                          name, wanted)
    values = {key: figures[key][-1] for key in wanted}
    if min(values.values()) <= 0 or not all(map(math.isfinite, values.values())):
        raise ngspice.SimulationError(f"{name}: slew or settling figures out of range: {values}")
    return values
