"""Switch sizing by charge-injection balance and a bracketing search of W_n and t_r."""

import argparse
import csv
import datetime
import math
import multiprocessing
import os
import shutil
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import ngspice
from .column import HIGH, LOW, far_end
from .corners import corners as locked_corners

ROOT = Path(__file__).resolve().parent.parent
HOLD_CAP = ROOT / "cells" / "hold_cap.spice"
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

# CASES
BALANCE_VIDEO = 1.65
VIDEOS = (LOW, BALANCE_VIDEO, HIGH)
DIRECTIONS = {"plus": LOW, "minus": HIGH}  # level the hold node starts from

# SEARCH
BAND = 0.55                   # % of RPV, hold-node share of the error budget
RELATION_WIDTHS = (2.0, 3.0, 4.0, 6.0)   # um of W_n for the width relation
RELATION_RISE = 3e-9
RISES = (2e-9, 3e-9, 4e-9, 5e-9, 6e-9)  # t_r grid, strobe to SMP high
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

    def fall(self):
        return min(2 * (self.strobe_to_video - self.skew), self.fall_reach) / (1 + self.fall_spread)

    def width(self, rise):
        spare = self.period * (1 - self.period_spread) - (1 + self.rise_spread) * rise - (1 + self.fall_spread) * self.fall()
        if spare <= 0:
            raise SearchError(f"t_r = {rise * 1e9:g} ns leaves no t_w in the pulse budget")
        return spare / (1 + self.width_spread)

    def edges(self, rise, spread=0):
        """t_r, t_w and t_f, each moved by its own spread times -1 (early), 0 or +1 (late)."""
        return (rise * (1 + spread * self.rise_spread), self.width(rise) * (1 + spread * self.width_spread),
                self.fall() * (1 + spread * self.fall_spread))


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
                                  entry.get("res", "typ"), entry.get("cap", "typ")) for entry in locked_corners()}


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


def select_candidates(evaluate, cases, widths, rise, count=CANDIDATES):
    """Case D and Case E candidates: the bottom and top few at each end of the W_n range."""
    lowest, highest = [], []
    for rpvs in evaluate([(width, rise) for width in widths], cases):
        bottom, top = worst(rpvs, count)
        lowest += [case for case in bottom if case not in lowest]
        highest += [case for case in top if case not in highest]
    return lowest, highest


# BRACKETING SEARCH
@dataclass
class Window:
    rise: float
    minimum: float | None    # None when no W_n in the range is wide enough
    maximum: float | None    # None when no W_n in the range is narrow enough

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


def bracket(evaluate, rises, candidates, low, high, band=BAND, tolerance=WIDTH_TOLERANCE, steps=STEPS):
    """W_n,min and W_n,max at each t_r, all bisections stepped together.

    Each candidate is tied to the side it limits by the sign of its RPV change from the narrowest
    to the widest W_n. The lowest RPV can be a write whose RPV falls as W_n grows (injection at
    0.8 V), and that case must bound W_n from above, not push it wider.
    """
    rises = list(rises)
    results = evaluate([(low, rise) for rise in rises] + [(high, rise) for rise in rises], candidates)
    slopes, lower, upper, windows = {}, {}, {}, {}
    for index, rise in enumerate(rises):
        narrow, wide = results[index], results[len(rises) + index]
        slopes[rise] = _slopes(narrow, wide)
        window = windows[rise] = Window(rise, low, high)
        if too_narrow(narrow, slopes[rise], band):
            if too_narrow(wide, slopes[rise], band):
                window.minimum = None
            else:
                lower[rise] = [low, high]        # fails, passes
        if too_wide(wide, slopes[rise], band):
            if too_wide(narrow, slopes[rise], band):
                window.maximum = None
            else:
                upper[rise] = [low, high]        # passes, fails

    for _ in range(steps):
        open_lower = [rise for rise, (fail, good) in lower.items() if good - fail > tolerance]
        open_upper = [rise for rise, (good, fail) in upper.items() if fail - good > tolerance]
        if not open_lower and not open_upper:
            break
        points = [(sum(lower[rise]) / 2, rise) for rise in open_lower] + [(sum(upper[rise]) / 2, rise) for rise in open_upper]
        results = evaluate(points, candidates)
        for (width, rise), rpvs in zip(points[:len(open_lower)], results[:len(open_lower)]):
            lower[rise][0 if too_narrow(rpvs, slopes[rise], band) else 1] = width
        for (width, rise), rpvs in zip(points[len(open_lower):], results[len(open_lower):]):
            upper[rise][1 if too_wide(rpvs, slopes[rise], band) else 0] = width

    for rise, (_, good) in lower.items():
        windows[rise].minimum = good
    for rise, (good, _) in upper.items():
        windows[rise].maximum = good
    return [windows[rise] for rise in rises]


@dataclass(frozen=True)
class Choice:
    rise: float
    width: float
    window: Window


def choose(windows, margin):
    """The longest t_r whose window still holds the width tolerance, and W_n near its lower edge.

    The reference procedure lengthens t_r until the window shrinks to the margin and takes its
    middle. When the window is still wider at the last t_r of the grid, W_n is put half a margin
    above W_n,min, where that procedure would end.
    """
    feasible = [window for window in windows if window.span() >= margin]
    if not feasible:
        spans = ", ".join(f"{window.rise * 1e9:g} ns: {window.span():.3f} um" for window in windows)
        raise SearchError(f"no t_r leaves a W_n window of {margin:.3f} um ({spans})")
    best = max(feasible, key=lambda window: window.rise)
    return Choice(best.rise, best.minimum + margin / 2, best)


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


@dataclass(frozen=True)
class Run:
    corner: Corner
    nmos: float
    pmos: float
    rise: float
    start: float
    video: float
    far: float | None = None      # level the video moves to after the interval, None to hold it
    code: int = MID_CODE
    spread: int = 0

    def deck(self, models, budget=BUDGET):
        vdd = self.corner.vdd
        rise, width, fall = budget.edges(self.rise, self.spread)
        opened = rise + width
        closed = opened + fall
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
            f"Vsmp smp 0 {_pwl([(0, 0), (rise, vdd), (opened, vdd), (closed, 0)])}",
            f"Vsmpb smpb 0 {_pwl([(0, vdd), (rise, 0), (opened, 0), (closed, vdd)])}",
            f"Xswitch video hold smp smpb {gates} vdd 0 switch",
            "Xhold hold 0 hold_cap",
            f"Cload hold 0 {HOLD_LOAD:g}",
            f"Cwire hold 0 {HOLD_WIRE:g}",
            f".ic v(hold)={self.start:g}",
            "",
            ".options reltol=1e-4 method=gear",
            f".tran 10p {stop:.6g}",
            f".meas tran held_open find v(hold) at={opened:.6g}",
            f".meas tran held_after find v(hold) at={read:.6g}",
            ".end",
        ]) + "\n"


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


class Simulator:
    """ngspice behind the search: a process pool, every run logged as one row."""

    def __init__(self, corner_table, jobs, work=WORK):
        self.corners = corner_table
        self.relation = None
        self.spread = 0
        self.step = ""
        self.rows = []
        self.memo = {}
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

    def rpvs(self, points, cases):
        """RPV in % of every case at every (W_n, t_r), the search's evaluation function."""
        wanted = {}
        for width, rise in points:
            for case in cases:
                key = (width, self.pmos(width), rise, self.spread, case)
                if key not in self.memo and key not in wanted:
                    corner = self.corners[case.corner]
                    wanted[key] = Run(corner, width, self.pmos(width), rise, case.start, case.video, case.far,
                                      spread=self.spread)
        for key, (opened, after) in zip(wanted, self.simulate(list(wanted.values()))):
            width, _, rise, _, case = key
            self.memo[key] = 100 * after / case.video
            point = dict(t_r_ns=rise * 1e9, w_n_um=width, w_p_um=self.pmos(width), corner=case.corner,
                         direction=case.direction, video_v=case.video)
            self.log(**point, quantity="open_error_mv", value=(opened - case.video) * 1e3)
            self.log(**point, quantity="rpv_pct", value=self.memo[key])
        return [{case: self.memo[(width, self.pmos(width), rise, self.spread, case)] for case in cases}
                for width, rise in points]


# STEPS
def width_relation(simulator, widths=RELATION_WIDTHS):
    simulator.step = "relation"
    floor = MID_CODE * UNIT + MIN_WIDTH
    tt = simulator.corners["tt"]

    def pedestals(pairs):
        runs = [Run(tt, nmos, pmos, RELATION_RISE, BALANCE_VIDEO, BALANCE_VIDEO) for nmos, pmos in pairs]
        values = [after - opened for opened, after in simulator.simulate(runs)]
        for (nmos, pmos), value in zip(pairs, values):
            simulator.log(t_r_ns=RELATION_RISE * 1e9, w_n_um=nmos, w_p_um=pmos, corner="tt", video_v=BALANCE_VIDEO,
                          quantity="pedestal_mv", value=value * 1e3)
        return values

    found = balance_widths(pedestals, widths, [floor] * len(widths), [4 * width + 4 for width in widths])
    for nmos, pmos in zip(widths, found):
        simulator.log(w_n_um=nmos, w_p_um=pmos, corner="tt", video_v=BALANCE_VIDEO, quantity="w_p_balance_um", value=pmos)
    relation = fit_relation(list(zip(widths, found)))
    simulator.log(quantity="a", value=relation[0])
    simulator.log(quantity="b_um", value=relation[1])
    return relation


def trim_check(simulator, nmos, pmos, rise):
    """Untrimmed pedestal at code 8 and the LSB from codes 7 and 9, at every corner."""
    simulator.step = "trim"
    codes = (MID_CODE - 1, MID_CODE, MID_CODE + 1)
    names = list(simulator.corners)
    runs = [Run(simulator.corners[name], nmos, pmos, rise, BALANCE_VIDEO, BALANCE_VIDEO, code=code)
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


def search(simulator, band=BAND, rises=RISES):
    corner_names = list(simulator.corners)
    cases = all_cases(corner_names)
    relation = simulator.relation = width_relation(simulator)
    print(f"width relation at {BALANCE_VIDEO} V, tt: W_p = {relation[0]:.4f} W_n + {relation[1]:.4f} um")

    # narrowest W_n whose base PMOS stays drawable at code 8
    floor = math.ceil((MID_CODE * UNIT + MIN_WIDTH - relation[1]) / relation[0] / GRID) * GRID
    simulator.step = "candidates"
    lowest, highest = select_candidates(simulator.rpvs, cases, (floor, WIDEST), max(rises))
    candidates = lowest + [case for case in highest if case not in lowest]
    print("Case D candidates: " + "; ".join(map(str, lowest)))
    print("Case E candidates: " + "; ".join(map(str, highest)))
    for case in lowest:
        simulator.log(corner=case.corner, direction=case.direction, video_v=case.video, quantity="case_d", value=1)
    for case in highest:
        simulator.log(corner=case.corner, direction=case.direction, video_v=case.video, quantity="case_e", value=1)

    simulator.step = "bracket"
    windows = bracket(simulator.rpvs, rises, candidates, floor, WIDEST, band)
    for window in windows:
        for quantity, value in (("w_n_min_um", window.minimum), ("w_n_max_um", window.maximum)):
            simulator.log(t_r_ns=window.rise * 1e9, quantity=quantity, value="none" if value is None else value)
        edges = ["none" if value is None else f"{value:.3f}" for value in (window.minimum, window.maximum)]
        print(f"t_r = {window.rise * 1e9:g} ns: W_n,min {edges[0]} um, W_n,max {edges[1]} um")

    slope = relation[0]
    margin = max(2 * WIDTH_SPREAD, 2 * WIDTH_SPREAD / slope)
    choice = choose(windows, margin)
    nmos = snap(choice.width)
    pmos = snap(slope * nmos + relation[1])

    # check at the drawn widths, W_p held at its snapped value, with every edge early, nominal and late
    simulator.relation = (0.0, pmos)
    check = {}
    for spread, label in PULSES.items():
        simulator.step, simulator.spread = f"check_{label}", spread
        for case, value in simulator.rpvs([(nmos, choice.rise)], cases)[0].items():
            check[(label, case)] = value
    simulator.spread = 0
    low_case, high_case = worst(check, 1)
    inside = all(abs(value - 100) <= band for value in check.values())

    trims = trim_check(simulator, nmos, pmos, choice.rise)
    return dict(relation=relation, floor=floor, candidates=(lowest, highest), windows=windows, margin=margin,
                choice=choice, nmos=nmos, pmos=pmos, check=check, worst=(low_case[0], high_case[0]), inside=inside,
                trims=trims)


# RECORD
FIELDS = ("step", "t_r_ns", "w_n_um", "w_p_um", "corner", "direction", "video_v", "quantity", "value")


def write_rows(path, rows, command):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    stamp = datetime.datetime.now().astimezone().strftime("%Y-%m-%d %H:%M %Z")
    with path.open("w", newline="") as handle:
        handle.write(f"# generated by thrensa/search.py on {stamp}: {command}\n")
        writer = csv.DictWriter(handle, FIELDS, restval="")
        writer.writeheader()
        for row in rows:
            writer.writerow({key: f"{value:.6g}" if isinstance(value, float) else value for key, value in row.items()})


def summary_rows(result, budget=BUDGET):
    choice = result["choice"]
    rows = [("w_n_um", result["nmos"]), ("w_p_um", result["pmos"]), ("w_p_base_um", result["pmos"] - MID_CODE * UNIT),
            ("unit_um", UNIT), ("t_r_ns", choice.rise * 1e9), ("t_w_ns", budget.width(choice.rise) * 1e9),
            ("t_f_ns", budget.fall() * 1e9), ("a", result["relation"][0]), ("b_um", result["relation"][1]),
            ("w_n_floor_um", result["floor"]), ("margin_um", result["margin"]),
            ("w_n_min_um", choice.window.minimum), ("w_n_max_um", choice.window.maximum),
            ("rpv_min_pct", result["check"][result["worst"][0]]), ("rpv_max_pct", result["check"][result["worst"][1]]),
            ("check_inside_band", int(result["inside"])),
            ("trim_covered", int(all(entry[3] for entry in result["trims"].values())))]
    return [dict(step="chosen", quantity=name, value=value) for name, value in rows]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m thrensa.search")
    parser.add_argument("-j", "--jobs", type=int, default=os.cpu_count(), help="parallel ngspice runs")
    parser.add_argument("--output", default=str(RESULT), help="CSV record of the search")
    parser.add_argument("--work", default=str(WORK), help="run folders, one per worker")
    options = parser.parse_args(argv)
    command = "python3 -m thrensa.search " + " ".join(sys.argv[1:] if argv is None else argv)

    began = time.monotonic()
    simulator = Simulator(corners(), max(1, options.jobs), options.work)
    failure = None
    try:
        result = search(simulator)
    except (ngspice.SimulationError, SearchError) as error:
        failure = error
    finally:
        simulator.close()
    wall = time.monotonic() - began

    rows = simulator.rows
    if failure is None:
        rows += summary_rows(result)
    rows += [dict(step="chosen", quantity="wall_time_s", value=wall), dict(step="chosen", quantity="workers", value=options.jobs)]
    if failure is not None:
        rows.append(dict(step="failed", quantity="error", value=str(failure)))
    write_rows(options.output, rows, command.strip())
    if failure is not None:
        print(f"search failed: {failure}", file=sys.stderr)
        return 1

    choice = result["choice"]
    print(f"chosen: W_n = {result['nmos']:.2f} um, W_p = {result['pmos']:.2f} um at code 8 "
          f"(base {result['pmos'] - MID_CODE * UNIT:.2f} um), t_r = {choice.rise * 1e9:g} ns, "
          f"t_w = {BUDGET.width(choice.rise) * 1e9:.2f} ns, t_f = {BUDGET.fall() * 1e9:.3f} ns")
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
