"""Switch sizing by charge-injection balance and a bracketing search of W_n, t_r and t_f."""

import argparse
import csv
import datetime
import itertools
import math
import multiprocessing
import os
import re
import shutil
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import corners as netlists
from . import ngspice
from .column import HIGH, LOW, far_end

ROOT = Path(__file__).resolve().parent.parent
HOLD_CAP = ROOT / "cells" / "hold_cap.spice"
EDGES_DECK = ROOT / "benches" / "edges.sp"
RESULT = ROOT / "runs" / "search.csv"
WORK = ROOT / "runs" / "work" / "search"

# SWITCH AND SUB-CIRCUIT
LENGTH = 0.5                  # um, every switch device
MIN_WIDTH = 0.42              # um
UNIT = 0.42                   # um, one trim finger
FINGERS = (1, 2, 4, 8)        # units per finger, g0 to g3
MID_CODE = 8
HOLD_LOAD = 30e-15            # output buffer input, estimate
HOLD_WIRE = 20e-15            # hold-node wire, estimate
SOURCE = 1e3                  # video source resistance, ohm
VIDEO_EDGE = 1e-9
READ_DELAY = 60e-9            # hold node read this long after SMP has fallen
RISE_LEVEL = 0.9              # t_r ends at SMP 90 %, as the edges testbench measures it
FALL_SHARE = 0.8              # t_f is the 90 to 10 % part of the fall ramp

# CASES
BALANCE_VIDEO = 1.65
VIDEOS = (LOW, BALANCE_VIDEO, HIGH)
DIRECTIONS = {"plus": LOW, "minus": HIGH}  # level the hold node starts from

# SEARCH
BAND = 0.55                   # % of RPV, hold-node share of the error budget
RELATION_WIDTHS = (2.0, 3.0, 4.0, 6.0)   # um of W_n for the width relation
RISE_TOP = 6e-9               # top of the t_r range
EDGE_POINTS = 3               # t_r and t_f points each, from the built edge to the top of its range
PATH_FIGURES = ("tr_ns", "smp_fall_ns", "tw_ns")
WIDEST = 10.0                 # um, W_n at the top of the search range
WIDTH_SPREAD = 0.05           # um, drawn-width tolerance taken for both devices
WIDTH_TOLERANCE = 0.02        # um, end of a W_n bisection
PEDESTAL_TOLERANCE = 0.01     # um, end of a W_p bisection
STEPS = 12                    # bisection steps, at most
CANDIDATES = 4                # top and bottom cases kept at each end of the W_n range
GRID = 0.01                   # um, drawn widths
LSB_LIMIT = 1e-3              # V, pedestal step of one trim unit
PULSES = {0: "nominal", -1: "early", 1: "late"}   # edge spreads of the final check


class SearchError(RuntimeError):
    """A search that found no answer in its range."""


# PULSE BUDGET
@dataclass(frozen=True)
class Budget:
    period: float = 100e-9
    rise_spread: float = 0.3
    width_spread: float = 0.25    # capacitor +-12 % and supply +-10 %, taken independently
    fall_spread: float = 0.3
    period_spread: float = 0.02
    strobe_to_video: float = 2e-9  # SMP 50 % fall to the next video change
    skew: float = 0.15e-9
    fall_reach: float = 1.7e-9     # (1 + e_f) t_f aimed at on the extracted core
    intervals: int = 1             # video intervals that one pulse spans, 2 in double mode

    def fall_bound(self):
        """Longest t_f: SMPB must be up before the video moves, and the core's fall reach."""
        return min(2 * (self.strobe_to_video - self.skew), self.fall_reach) / (1 + self.fall_spread)

    def span(self):
        """Right side of the pulse budget, T(1 - e_T) for each video interval that the pulse spans."""
        return self.intervals * self.period * (1 - self.period_spread)

    def width(self, rise, fall):
        if not 0 < fall <= self.fall_bound() * (1 + 1e-9):
            raise SearchError(f"t_f = {fall * 1e9:g} ns is outside 0 to {self.fall_bound() * 1e9:.3f} ns")
        spare = self.span() - (1 + self.rise_spread) * rise - (1 + self.fall_spread) * fall
        if spare <= 0 or rise <= 0:
            raise SearchError(f"t_r = {rise * 1e9:g} ns leaves no t_w in the pulse budget")
        return spare / (1 + self.width_spread)

    def edges(self, rise, fall, spread=0):
        """t_r, t_w and t_f, each moved by its own spread times -1 (early), 0 or +1 (late)."""
        return (rise * (1 + spread * self.rise_spread), self.width(rise, fall) * (1 + spread * self.width_spread),
                fall * (1 + spread * self.fall_spread))


BUDGET = Budget()


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str = "typ"
    cap: str = "typ"


def corners():
    return {entry["name"]: Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"]),
                                  entry.get("res", "typ"), entry.get("cap", "typ")) for entry in netlists.corners()}


def edge_range(built, top, points=EDGE_POINTS):
    """Edges from the one the sampling path makes up to the top of its range, evenly on a log scale."""
    if not 0 < built < top:
        raise SearchError(f"the built edge of {built * 1e9:.3f} ns is not inside its range, below {top * 1e9:.3f} ns")
    return tuple(float(value) for value in np.geomspace(built, top, points))


@dataclass(frozen=True, order=True)
class Case:
    corner: str
    direction: str
    video: float

    @property
    def start(self):
        return DIRECTIONS[self.direction]

    @property
    def far(self):
        return far_end(self.video)

    def __str__(self):
        return f"{self.corner} {self.direction} {self.video:g} V"


def all_cases(corner_names):
    return [Case(name, direction, video) for name in corner_names for direction in DIRECTIONS for video in VIDEOS]


# WIDTH RELATION
def fit_relation(pairs):
    """Least-squares a and b of W_p = a*W_n + b through (W_n, W_p) pairs."""
    if len(pairs) < 2:
        raise SearchError("the width relation needs at least two (W_n, W_p) pairs")
    widths = np.array(pairs, dtype=float)
    if not np.all(np.isfinite(widths)) or np.ptp(widths[:, 0]) == 0:
        raise SearchError("the width relation needs finite pairs at two or more W_n")
    slope, offset = np.polyfit(widths[:, 0], widths[:, 1], 1)
    return float(slope), float(offset)


def balance_widths(pedestals, nmos, low, high, tolerance=PEDESTAL_TOLERANCE, steps=STEPS):
    """Zero-pedestal W_p for each W_n in nmos, by bisections stepped together.

    pedestals(pairs) returns the pedestal of each (W_n, W_p) pair. A negative pedestal calls for a
    wider PMOS. low and high hold one W_p bracket per W_n.
    """
    low, high = list(low), list(high)
    count = len(nmos)
    ends = pedestals(list(zip(nmos, low)) + list(zip(nmos, high)))
    for index in range(count):
        if not ends[index] < 0 < ends[count + index]:
            raise SearchError(f"W_p from {low[index]:.3f} to {high[index]:.3f} um does not bracket a zero pedestal at "
                              f"W_n = {nmos[index]:g} um ({ends[index] * 1e3:.3f} and {ends[count + index] * 1e3:.3f} mV)")
    for _ in range(steps):
        if max(top - bottom for bottom, top in zip(low, high)) <= tolerance:
            break
        middles = [(bottom + top) / 2 for bottom, top in zip(low, high)]
        for index, pedestal in enumerate(pedestals(list(zip(nmos, middles)))):
            if pedestal < 0:
                low[index] = middles[index]
            else:
                high[index] = middles[index]
    return [(bottom + top) / 2 for bottom, top in zip(low, high)]


# CASE D AND CASE E
def worst(rpvs, count):
    """The count lowest (Case D) and count highest (Case E) cases, worst first."""
    ranked = sorted(rpvs, key=lambda case: (rpvs[case], case))
    return ranked[:count], ranked[::-1][:count]


def select_candidates(evaluate, cases, widths, pulses, count=CANDIDATES):
    """Case D and Case E candidates: the bottom and top few at each end of the W_n range, at each pulse."""
    lowest, highest = [], []
    for rpvs in evaluate([(width, pulse) for pulse in pulses for width in widths], cases):
        bottom, top = worst(rpvs, count)
        lowest += [case for case in bottom if case not in lowest]
        highest += [case for case in top if case not in highest]
    return lowest, highest


# BRACKETING SEARCH
@dataclass
class Window:
    pulse: tuple             # (t_r, t_f)
    minimum: float | None    # None when no W_n in the range is wide enough
    maximum: float | None    # None when no W_n in the range is narrow enough

    @property
    def rise(self):
        return self.pulse[0]

    @property
    def fall(self):
        return self.pulse[1]

    def span(self):
        if self.minimum is None or self.maximum is None:
            return -math.inf
        return self.maximum - self.minimum


def _slopes(narrow, wide):
    return {case: (wide[case] > narrow[case]) - (wide[case] < narrow[case]) for case in narrow}


def too_narrow(rpvs, slopes, band=BAND):
    """A case that a wider NMOS would bring back into the band is out of it."""
    return any((slopes[case] >= 0 and value < 100 - band) or (slopes[case] <= 0 and value > 100 + band)
               for case, value in rpvs.items())


def too_wide(rpvs, slopes, band=BAND):
    """A case that a narrower NMOS would bring back into the band is out of it."""
    return any((slopes[case] >= 0 and value > 100 + band) or (slopes[case] <= 0 and value < 100 - band)
               for case, value in rpvs.items())


def bracket(evaluate, pulses, candidates, low, high, band=BAND, tolerance=WIDTH_TOLERANCE, steps=STEPS):
    """W_n,min and W_n,max at each (t_r, t_f), all bisections stepped together.

    Each candidate is tied to the side it limits by the sign of its RPV change from the narrowest
    to the widest W_n. The lowest RPV can be a write whose RPV falls as W_n grows (injection at
    0.8 V), and that case must bound W_n from above, not push it wider.
    """
    pulses = [tuple(pulse) for pulse in pulses]
    results = evaluate([(low, pulse) for pulse in pulses] + [(high, pulse) for pulse in pulses], candidates)
    slopes, lower, upper, windows = {}, {}, {}, {}
    for index, pulse in enumerate(pulses):
        narrow, wide = results[index], results[len(pulses) + index]
        slopes[pulse] = _slopes(narrow, wide)
        window = windows[pulse] = Window(pulse, low, high)
        if too_narrow(narrow, slopes[pulse], band):
            if too_narrow(wide, slopes[pulse], band):
                window.minimum = None
            else:
                lower[pulse] = [low, high]        # fails, passes
        if too_wide(wide, slopes[pulse], band):
            if too_wide(narrow, slopes[pulse], band):
                window.maximum = None
            else:
                upper[pulse] = [low, high]        # passes, fails

    for _ in range(steps):
        open_lower = [pulse for pulse, (fail, good) in lower.items() if good - fail > tolerance]
        open_upper = [pulse for pulse, (good, fail) in upper.items() if fail - good > tolerance]
        if not open_lower and not open_upper:
            break
        points = [(sum(lower[pulse]) / 2, pulse) for pulse in open_lower] + [(sum(upper[pulse]) / 2, pulse) for pulse in open_upper]
        results = evaluate(points, candidates)
        for (width, pulse), rpvs in zip(points[:len(open_lower)], results[:len(open_lower)]):
            lower[pulse][0 if too_narrow(rpvs, slopes[pulse], band) else 1] = width
        for (width, pulse), rpvs in zip(points[len(open_lower):], results[len(open_lower):]):
            upper[pulse][1 if too_wide(rpvs, slopes[pulse], band) else 0] = width

    for pulse, (_, good) in lower.items():
        windows[pulse].minimum = good
    for pulse, (good, _) in upper.items():
        windows[pulse].maximum = good
    return [windows[pulse] for pulse in pulses]


@dataclass(frozen=True)
class Choice:
    rise: float
    fall: float
    width: float
    window: Window


def _pulse_text(pulse):
    return f"t_r {pulse[0] * 1e9:.3g} ns, t_f {pulse[1] * 1e9:.3g} ns"


def choose(windows, margin, built):
    """The edges that the sampling path makes, and W_n half a margin above W_n,min there.

    The reference procedure lengthens t_r and t_f until the window shrinks to the margin, which
    lets the delay buffer shrink. The last stage here is already sized and drawn, so the search
    keeps its edges, and the rest of the grid shows how far they could move. A window narrower
    than the margin at the built edges is a failure that names the grid points that would hold
    it, so that the last stage can be resized to one of them.
    """
    table = {window.pulse: window for window in windows}
    built = tuple(built)
    if built not in table:
        raise SearchError(f"the grid does not hold the built edges ({_pulse_text(built)})")
    window = table[built]
    if window.span() < margin:
        feasible = "; ".join(_pulse_text(other.pulse) for other in windows if other.span() >= margin) or "none"
        raise SearchError(f"the W_n window at the built edges ({_pulse_text(built)}) is under the {margin:.3f} um "
                          f"margin; grid points that hold it: {feasible}")
    return Choice(built[0], built[1], window.minimum + margin / 2, window)


def snap(width):
    return round(round(width / GRID) * GRID, 6)


# DECKS
def _geometry(width):
    return f"w={width:.4g} l={LENGTH:g} ad={width * 0.29:.4g} as={width * 0.29:.4g} pd={2 * (width + 0.29):.4g} ps={2 * (width + 0.29):.4g}"


def switch_netlist(nmos, pmos, unit=UNIT):
    """The switch cell at the given NMOS and total code-8 PMOS widths, as cells/switch.spice draws it."""
    base = pmos - MID_CODE * unit
    if base < MIN_WIDTH - 1e-9:
        raise SearchError(f"W_p = {pmos:.3f} um leaves a base PMOS of {base:.3f} um, under the {MIN_WIDTH} um minimum")
    lines = [".subckt switch video hold smp smpb g0 g1 g2 g3 vdd vss",
             f"XMN video smp hold vss sky130_fd_pr__nfet_g5v0d10v5 {_geometry(nmos)}",
             f"XMP video smpb hold vdd sky130_fd_pr__pfet_g5v0d10v5 {_geometry(base)}"]
    index = 0
    for finger, count in enumerate(FINGERS):
        for _ in range(count):
            lines.append(f"XU{index} video g{finger} hold vdd sky130_fd_pr__pfet_g5v0d10v5 {_geometry(unit)}")
            index += 1
    return "\n".join(lines + [".ends switch"])


def _pwl(points):
    return "PWL(" + " ".join(f"{moment:.6g} {level:.6g}" for moment, level in points) + ")"


def hold_reads(stop, opened, read):
    """Closing lines of a switch and hold deck: the hold node as the switch opens and after it, which _simulate reads."""
    return [
        ".options reltol=1e-4 method=gear",
        f".tran 10p {stop:.6g}",
        f".meas tran held_open find v(hold) at={opened:.6g}",
        f".meas tran held_after find v(hold) at={read:.6g}",
        ".end",
    ]


@dataclass(frozen=True)
class Run:
    corner: Corner
    nmos: float
    pmos: float
    pulse: tuple                  # t_r, t_w and t_f, spreads already applied
    start: float
    video: float
    far: float | None = None      # level the video moves to after the interval, None to hold it
    code: int = MID_CODE

    def deck(self, models, budget=BUDGET):
        vdd = self.corner.vdd
        rise, width, fall = self.pulse
        top = rise / RISE_LEVEL
        opened = top + width
        closed = opened + fall / FALL_SHARE
        read = closed + READ_DELAY
        # ngspice can fail its last step on an odd stop time, so the run ends on a whole nanosecond
        stop = math.ceil(read / 1e-9 + 1) * 1e-9
        gates = " ".join("smpb" if self.code >> bit & 1 else "vdd" for bit in range(len(FINGERS)))
        if self.far is None:
            video = f"{self.video:g}"
        else:
            video = _pwl([(0, self.video), (budget.period, self.video), (budget.period + VIDEO_EDGE, self.far)])
        return "\n".join([
            f"* switch and hold node, {self.corner.name}, {self.video:g} V from {self.start:g} V",
            models.rstrip(),
            f".temp {self.corner.temp:g}",
            f".include {HOLD_CAP}",
            switch_netlist(self.nmos, self.pmos),
            "",
            f"Vdd vdd 0 {vdd:g}",
            f"Vvideo video_source 0 {video}",
            f"Rvideo video_source video {SOURCE:g}",
            f"Vsmp smp 0 {_pwl([(0, 0), (top, vdd), (opened, vdd), (closed, 0)])}",
            f"Vsmpb smpb 0 {_pwl([(0, vdd), (top, 0), (opened, 0), (closed, vdd)])}",
            f"Xswitch video hold smp smpb {gates} vdd 0 switch",
            "Xhold hold 0 hold_cap",
            f"Cload hold 0 {HOLD_LOAD:g}",
            f"Cwire hold 0 {HOLD_WIRE:g}",
            f".ic v(hold)={self.start:g}",
            "",
            *hold_reads(stop, opened, read),
        ]) + "\n"


def flat_width(half_width, rise, fall):
    """Flat top of the search's pulse whose 50 % points are half_width apart."""
    return half_width - 0.5 * (rise / RISE_LEVEL + fall / FALL_SHARE)


# SAMPLING PATH
def path_deck(header, netlist, deck=EDGES_DECK):
    """The edges testbench on a netlist file, its own supply value replaced by the corner's header."""
    title, _, body = Path(deck).read_text().partition("\n")
    body, count = re.subn(r"(?mi)^\.param\s+vdd\s*=.*$", "", body)
    if count != 1:
        raise SearchError(f"{deck} has {count} .param vdd lines, one expected")
    return "\n".join([title, header.rstrip(), f".include {netlist}", body])


def path_edges(figures):
    """t_r, t_f and the 50 % pulse width of the built path, in seconds, from the edges figures."""
    rise, fall, width = (figures[name][-1] * 1e-9 for name in PATH_FIGURES)
    if not (0 < rise < RISE_TOP and 0 < fall < BUDGET.fall_bound() and 0 < width < BUDGET.period):
        raise SearchError(f"the sampling path's edges are out of reach: t_r {rise * 1e9:g} ns, t_f {fall * 1e9:g} ns, "
                          f"t_w {width * 1e9:g} ns")
    return rise, fall, width


# PARALLEL RUNS
_folder = None
_models = {}


def _claim(counter, work):
    global _folder
    with counter.get_lock():
        counter.value += 1
        _folder = Path(work) / f"worker{counter.value}"


def _simulate(run):
    """held_open and held_after of one run, in volts, inside this worker's own folder."""
    corner = run.corner
    key = (corner.process, corner.res, corner.cap)
    if key not in _models:
        _models[key] = ngspice.models(*key)
    name = f"{corner.name}_{run.start:g}_{run.video:g}".replace(".", "p")
    figures = ngspice.run(run.deck(_models[key]), _folder, name, ("held_open", "held_after"))
    return figures["held_open"][-1], figures["held_after"][-1]


def _simulate_path(job):
    name, deck = job
    return path_edges(ngspice.run(deck, _folder, f"path_{name}", PATH_FIGURES))


class Simulator:
    """ngspice behind the search: a process pool, every run logged as one row."""

    def __init__(self, corner_table, jobs, work=WORK):
        self.corners = corner_table
        self.relation = None
        self.spread = 0
        self.step = ""
        self.rows = []
        self.memo = {}
        self.work = Path(work)
        shutil.rmtree(work, ignore_errors=True)
        Path(work).mkdir(parents=True)
        counter = multiprocessing.get_context("fork").Value("i", 0)
        self.pool = ProcessPoolExecutor(max_workers=jobs, mp_context=multiprocessing.get_context("fork"),
                                        initializer=_claim, initargs=(counter, str(work)))

    def close(self):
        self.pool.shutdown(cancel_futures=True)

    def simulate(self, runs):
        return list(self.pool.map(_simulate, runs))

    def log(self, **row):
        self.rows.append(dict(step=self.step, **row))

    def pmos(self, nmos):
        slope, offset = self.relation
        return slope * nmos + offset

    def path(self):
        """t_r, t_f and 50 % width of the sampling path at every corner, from the edges testbench."""
        self.step = "path"
        locked = {entry["name"]: entry for entry in netlists.corners()}
        netlist = netlists.netlist(self.work / "path").resolve()
        jobs = [(name, path_deck(netlists.header(locked[name]), netlist)) for name in self.corners]
        found = dict(zip(self.corners, self.pool.map(_simulate_path, jobs)))
        for name, (rise, fall, width) in found.items():
            self.log(corner=name, quantity="built_t_r_ns", value=rise * 1e9)
            self.log(corner=name, quantity="built_t_f_ns", value=fall * 1e9)
            self.log(corner=name, quantity="built_t_w_ns", value=width * 1e9)
        return found

    def held(self, runs, cases):
        """RPV in % of each run, logged against its case."""
        results = self.simulate(runs)
        values = []
        for run, case, (opened, after) in zip(runs, cases, results):
            values.append(100 * after / case.video)
            point = dict(t_r_ns=run.pulse[0] * 1e9, t_w_ns=run.pulse[1] * 1e9, t_f_ns=run.pulse[2] * 1e9,
                         w_n_um=run.nmos, w_p_um=run.pmos, corner=case.corner, direction=case.direction,
                         video_v=case.video)
            self.log(**point, quantity="open_error_mv", value=(opened - case.video) * 1e3)
            self.log(**point, quantity="rpv_pct", value=values[-1])
        return values

    def rpvs(self, points, cases):
        """RPV in % of every case at every (W_n, (t_r, t_f)), the search's evaluation function."""
        wanted = {}
        for width, (rise, fall) in points:
            pulse = BUDGET.edges(rise, fall, self.spread)
            for case in cases:
                key = (width, self.pmos(width), pulse, case)
                if key not in self.memo and key not in wanted:
                    wanted[key] = Run(self.corners[case.corner], width, self.pmos(width), pulse, case.start, case.video,
                                      case.far)
        values = self.held(list(wanted.values()), [key[3] for key in wanted])
        for key, value in zip(wanted, values):
            self.memo[key] = value
        return [{case: self.memo[(width, self.pmos(width), BUDGET.edges(rise, fall, self.spread), case)] for case in cases}
                for width, (rise, fall) in points]


# STEPS
def width_relation(simulator, pulse, widths=RELATION_WIDTHS):
    simulator.step = "relation"
    floor = MID_CODE * UNIT + MIN_WIDTH
    tt = simulator.corners["tt"]
    edges = BUDGET.edges(*pulse)

    def pedestals(pairs):
        runs = [Run(tt, nmos, pmos, edges, BALANCE_VIDEO, BALANCE_VIDEO) for nmos, pmos in pairs]
        values = [after - opened for opened, after in simulator.simulate(runs)]
        for (nmos, pmos), value in zip(pairs, values):
            simulator.log(t_r_ns=edges[0] * 1e9, t_w_ns=edges[1] * 1e9, t_f_ns=edges[2] * 1e9, w_n_um=nmos, w_p_um=pmos,
                          corner="tt", video_v=BALANCE_VIDEO, quantity="pedestal_mv", value=value * 1e3)
        return values

    found = balance_widths(pedestals, widths, [floor] * len(widths), [4 * width + 4 for width in widths])
    for nmos, pmos in zip(widths, found):
        simulator.log(w_n_um=nmos, w_p_um=pmos, corner="tt", video_v=BALANCE_VIDEO, quantity="w_p_balance_um", value=pmos)
    relation = fit_relation(list(zip(widths, found)))
    simulator.log(quantity="a", value=relation[0])
    simulator.log(quantity="b_um", value=relation[1])
    return relation


def trim_check(simulator, nmos, pmos, pulse):
    """Untrimmed pedestal at code 8 and the LSB from codes 7 and 9, at every corner."""
    simulator.step = "trim"
    codes = (MID_CODE - 1, MID_CODE, MID_CODE + 1)
    names = list(simulator.corners)
    edges = BUDGET.edges(*pulse)
    runs = [Run(simulator.corners[name], nmos, pmos, edges, BALANCE_VIDEO, BALANCE_VIDEO, code=code)
            for name in names for code in codes]
    values = iter(after - opened for opened, after in simulator.simulate(runs))
    report = {}
    for name in names:
        below, middle, above = (next(values) for _ in codes)
        lsb = (above - below) / 2
        steps = -middle / lsb if lsb > 0 else math.inf
        covered = -MID_CODE <= steps <= (1 << len(FINGERS)) - 1 - MID_CODE and 0 < lsb <= LSB_LIMIT
        report[name] = (middle, lsb, steps, covered)
        for code, value in zip(codes, (below, middle, above)):
            simulator.log(w_n_um=nmos, w_p_um=pmos, corner=name, video_v=BALANCE_VIDEO, quantity=f"pedestal_code{code}_mv", value=value * 1e3)
        simulator.log(w_n_um=nmos, w_p_um=pmos, corner=name, quantity="lsb_mv", value=lsb * 1e3)
        simulator.log(w_n_um=nmos, w_p_um=pmos, corner=name, quantity="codes_to_null", value=steps)
    return report


def built_check(simulator, nmos, pmos, built, cases):
    """RPV of every case at its own corner's built edges and pulse width."""
    simulator.step = "check_built"
    runs = []
    for case in cases:
        rise, fall, width = built[case.corner]
        runs.append(Run(simulator.corners[case.corner], nmos, pmos, (rise, flat_width(width, rise, fall), fall),
                        case.start, case.video, case.far))
    return dict(zip(cases, simulator.held(runs, cases)))


def search(simulator, band=BAND):
    corner_names = list(simulator.corners)
    if "tt" not in corner_names:
        raise SearchError("the corners hold no tt, so the built edges have no nominal")
    cases = all_cases(corner_names)

    built = simulator.path()
    nominal = built["tt"][:2]
    print(f"sampling path at tt: t_r {nominal[0] * 1e9:.3f} ns, t_f {nominal[1] * 1e9:.3f} ns, "
          f"t_w {built['tt'][2] * 1e9:.1f} ns")

    relation = simulator.relation = width_relation(simulator, nominal)
    print(f"width relation at {BALANCE_VIDEO} V, tt: W_p = {relation[0]:.4f} W_n + {relation[1]:.4f} um")

    # narrowest W_n whose base PMOS stays drawable at code 8
    floor = math.ceil((MID_CODE * UNIT + MIN_WIDTH - relation[1]) / relation[0] / GRID) * GRID
    rises = edge_range(nominal[0], RISE_TOP)
    falls = edge_range(nominal[1], BUDGET.fall_bound())
    pulses = list(itertools.product(rises, falls))

    simulator.step = "candidates"
    lowest, highest = select_candidates(simulator.rpvs, cases, (floor, WIDEST), [nominal, (rises[-1], falls[-1])])
    candidates = lowest + [case for case in highest if case not in lowest]
    print("Case D candidates: " + "; ".join(map(str, lowest)))
    print("Case E candidates: " + "; ".join(map(str, highest)))
    for case in lowest:
        simulator.log(corner=case.corner, direction=case.direction, video_v=case.video, quantity="case_d", value=1)
    for case in highest:
        simulator.log(corner=case.corner, direction=case.direction, video_v=case.video, quantity="case_e", value=1)

    simulator.step = "bracket"
    windows = bracket(simulator.rpvs, pulses, candidates, floor, WIDEST, band)
    for window in windows:
        for quantity, value in (("w_n_min_um", window.minimum), ("w_n_max_um", window.maximum)):
            simulator.log(t_r_ns=window.rise * 1e9, t_f_ns=window.fall * 1e9, quantity=quantity,
                          value="none" if value is None else value)
        edges = ["none" if value is None else f"{value:.3f}" for value in (window.minimum, window.maximum)]
        print(f"{_pulse_text(window.pulse)}: W_n,min {edges[0]} um, W_n,max {edges[1]} um")

    slope = relation[0]
    margin = max(2 * WIDTH_SPREAD, 2 * WIDTH_SPREAD / slope)
    choice = choose(windows, margin, nominal)
    nmos = snap(choice.width)
    pmos = snap(slope * nmos + relation[1])

    # check at the drawn widths, W_p held at its snapped value, with every edge early, nominal and late
    simulator.relation = (0.0, pmos)
    check = {}
    for spread, label in PULSES.items():
        simulator.step, simulator.spread = f"check_{label}", spread
        for case, value in simulator.rpvs([(nmos, nominal)], cases)[0].items():
            check[(label, case)] = value
    simulator.spread = 0
    for case, value in built_check(simulator, nmos, pmos, built, cases).items():
        check[("built", case)] = value
    low_case, high_case = worst(check, 1)
    inside = all(abs(value - 100) <= band for value in check.values())

    trims = trim_check(simulator, nmos, pmos, nominal)
    return dict(relation=relation, floor=floor, candidates=(lowest, highest), windows=windows, margin=margin,
                choice=choice, nmos=nmos, pmos=pmos, check=check, worst=(low_case[0], high_case[0]), inside=inside,
                trims=trims, built=built)


# RECORD
FIELDS = ("step", "t_r_ns", "t_w_ns", "t_f_ns", "w_n_um", "w_p_um", "corner", "direction", "video_v", "quantity", "value")


def _netlist_note():
    try:
        return netlists.netlist_note()
    except ngspice.SimulationError:
        return "no column netlist, none was made"


def write_rows(path, rows, command):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    stamp = datetime.datetime.now().astimezone().strftime("%Y-%m-%d %H:%M %Z")
    with path.open("w", newline="") as handle:
        handle.write(f"# generated by thrensa/search.py on {stamp}: {command}; sampling path on the {_netlist_note()}, "
                     "switch and hold node at the searched widths, no mismatch\n")
        writer = csv.DictWriter(handle, FIELDS, restval="")
        writer.writeheader()
        for row in rows:
            writer.writerow({key: f"{value:.6g}" if isinstance(value, float) else value for key, value in row.items()})


def summary_rows(result, budget=BUDGET):
    choice = result["choice"]
    built = result["built"]["tt"]
    rows = [("w_n_um", result["nmos"]), ("w_p_um", result["pmos"]), ("w_p_base_um", result["pmos"] - MID_CODE * UNIT),
            ("unit_um", UNIT), ("t_r_ns", choice.rise * 1e9), ("t_w_ns", budget.width(choice.rise, choice.fall) * 1e9),
            ("t_f_ns", choice.fall * 1e9), ("t_f_bound_ns", budget.fall_bound() * 1e9),
            ("built_t_r_ns", built[0] * 1e9), ("built_t_f_ns", built[1] * 1e9), ("built_t_w_ns", built[2] * 1e9),
            ("a", result["relation"][0]), ("b_um", result["relation"][1]),
            ("w_n_floor_um", result["floor"]), ("margin_um", result["margin"]),
            ("w_n_min_um", choice.window.minimum), ("w_n_max_um", choice.window.maximum),
            ("rpv_min_pct", result["check"][result["worst"][0]]), ("rpv_max_pct", result["check"][result["worst"][1]]),
            ("check_inside_band", int(result["inside"])),
            ("trim_covered", int(all(entry[3] for entry in result["trims"].values())))]
    return [dict(step="chosen", quantity=name, value=value) for name, value in rows]


def run_recorded(simulator, run, summary, step, jobs, output, command, writer=None):
    """(result, wall time) of run(simulator), its rows written to output by writer whether it failed or not.

    A failed run gives a None result, with its error in the record and on stderr.
    """
    began = time.monotonic()
    failure = result = None
    try:
        result = run(simulator)
    except (ngspice.SimulationError, SearchError) as error:
        failure = error
    finally:
        simulator.close()
    wall = time.monotonic() - began

    rows = simulator.rows
    if failure is None:
        rows += summary(result)
    rows += [dict(step=step, quantity="wall_time_s", value=wall), dict(step=step, quantity="workers", value=jobs)]
    if failure is not None:
        rows.append(dict(step="failed", quantity="error", value=str(failure)))
    (writer or write_rows)(output, rows, command)
    if failure is not None:
        print(f"search failed: {failure}", file=sys.stderr)
        return None, wall
    return result, wall


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m thrensa.search")
    parser.add_argument("-j", "--jobs", type=int, help="parallel ngspice runs (all cores)")
    parser.add_argument("--output", help="CSV record of the search")
    parser.add_argument("--work", help="run folders, one per worker")
    options = parser.parse_args(argv)
    command = "python3 -m thrensa.search " + " ".join(sys.argv[1:] if argv is None else argv)
    options.jobs = os.cpu_count() if options.jobs is None else options.jobs
    options.output = options.output or str(RESULT)
    options.work = options.work or str(WORK)

    simulator = Simulator(corners(), max(1, options.jobs), options.work)
    result, wall = run_recorded(simulator, search, summary_rows, "chosen", options.jobs, options.output, command.strip())
    if result is None:
        return 1

    choice = result["choice"]
    print(f"chosen: W_n = {result['nmos']:.2f} um, W_p = {result['pmos']:.2f} um at code 8 "
          f"(base {result['pmos'] - MID_CODE * UNIT:.2f} um), t_r = {choice.rise * 1e9:g} ns, "
          f"t_w = {BUDGET.width(choice.rise, choice.fall) * 1e9:.2f} ns, t_f = {choice.fall * 1e9:.3f} ns")
    low_case, high_case = result["worst"]
    print(f"check on {len(result['check'])} runs: RPV from {result['check'][low_case]:.3f} % ({low_case[1]}, "
          f"{low_case[0]} edges) to {result['check'][high_case]:.3f} % ({high_case[1]}, {high_case[0]} edges)")
    for name, (middle, lsb, steps, covered) in result["trims"].items():
        print(f"{name}: untrimmed pedestal {middle * 1e3:.3f} mV, LSB {lsb * 1e3:.3f} mV, "
              f"{steps:+.2f} codes to null{'' if covered else ', outside the trim range'}")
    print(f"wall time {wall:.0f} s on {options.jobs} workers")
    if not result["inside"]:
        print(f"search failed: the chosen point leaves RPV outside 100 +- {BAND} %", file=sys.stderr)
        return 1
    if not all(entry[3] for entry in result["trims"].values()):
        print(f"search failed: the trim range misses a corner's pedestal or its LSB is over {LSB_LIMIT * 1e3:g} mV",
              file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
