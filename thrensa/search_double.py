"""Double sampling: the built switch and its neighbour on one bus at the built edges, and the pulse budget of the mode."""

import csv
import datetime
import math
import re
import sys
from dataclasses import dataclass, replace
from pathlib import Path

from . import corners as netlists
from . import ngspice, search
from .column import HIGH, LOW, NEXT_LEVELS, far_end, next_level

ROOT = search.ROOT
SWITCH = ROOT / "cells" / "switch.spice"
EDGES_DOUBLE_DECK = ROOT / "benches" / "edges_double.sp"
RESULT = ROOT / "runs" / "search_double.csv"
WORK = ROOT / "runs" / "work" / "search_double"
JOBS = 3

BUDGET = replace(search.BUDGET, intervals=2)
EDGE_FIGURES = ("tr_ns", "smp_fall_ns")
DOUBLE_FIGURES = ("tw_ns", "smp_fall_mid_ns", "smp_fall_end_ns")
PREVIOUS_LEVELS = (LOW, HIGH)   # a, with b = a


# CASES
@dataclass(frozen=True, order=True)
class Case:
    corner: str
    video: float        # v, on the bus from T
    previous: float     # a, the previous column's level on the bus until T
    neighbour: float    # b, the next column's hold when its switch closes at T
    following: str      # bus level after 2T, a key of NEXT_LEVELS

    @property
    def start(self):
        """The column's own hold before its pulse: the range end beyond a, or the far end from v when a = v."""
        if self.previous == self.video:
            return far_end(self.video)
        return LOW if self.previous < self.video else HIGH

    @property
    def after(self):
        return next_level(self.video, self.following)

    @property
    def kind(self):
        return "b_equals_a" if self.neighbour == self.previous else "a_equals_v"

    def __str__(self):
        return (f"{self.corner} {self.video:g} V after {self.previous:g} V, neighbour from {self.neighbour:g} V, "
                f"next at {NEXT_LEVELS[self.following]}")


def all_cases(corner_names):
    cases = []
    for name in corner_names:
        for video in search.VIDEOS:
            for following in NEXT_LEVELS:
                cases += [Case(name, video, level, level, following) for level in PREVIOUS_LEVELS]
                cases.append(Case(name, video, video, far_end(video), following))
    return cases


# BUILT SWITCH
def built_widths(text):
    """W_n and the code-8 W_p of a switch netlist: the base PMOS and the units on g3."""
    devices = re.findall(r"(?mi)^X\w+\s+video\s+(\w+)\s+hold\s+\w+\s+sky130_fd_pr__([np])fet_g5v0d10v5\s+w=([\d.]+)", text)
    nmos = [float(width) for gate, kind, width in devices if kind == "n" and gate == "smp"]
    base = [float(width) for gate, kind, width in devices if kind == "p" and gate == "smpb"]
    units = [float(width) for gate, kind, width in devices if kind == "p" and gate == "g3"]
    if len(nmos) != 1 or len(base) != 1 or len(units) != search.FINGERS[3]:
        raise search.SearchError("the switch netlist has no single NMOS on smp, base PMOS on smpb and eight units on g3")
    return nmos[0], base[0] + sum(units)


# DECK
@dataclass(frozen=True)
class Run:
    corner: search.Corner
    pulse: tuple                  # t_r, flat t_w and t_f of both columns
    case: Case
    switch: Path = SWITCH

    def deck(self, models, budget=BUDGET):
        vdd = self.corner.vdd
        case = self.case
        period = budget.period
        rise, width, fall = self.pulse
        top = rise / search.RISE_LEVEL
        opened = top + width
        closed = opened + fall / search.FALL_SHARE
        # A fast corner opens the switch well before 2T, and the hold is still read after the bus has moved.
        read = max(closed, 2 * period + search.VIDEO_EDGE) + search.READ_DELAY
        stop = math.ceil(read / 1e-9 + 1) * 1e-9

        own = [(0, 0), (top, vdd), (opened, vdd), (closed, 0)]
        neighbour = [(0, 0)] + [(period + moment, level) for moment, level in own]
        video = [(0, case.previous), (period, case.previous), (period + search.VIDEO_EDGE, case.video),
                 (2 * period, case.video), (2 * period + search.VIDEO_EDGE, case.after)]
        return "\n".join([
            f"* column and neighbour in double mode, {case}",
            models.rstrip(),
            f".temp {self.corner.temp:g}",
            f".include {search.HOLD_CAP}",
            f".include {self.switch}",
            "",
            f"Vdd vdd 0 {vdd:g}",
            f"Vvideo video_source 0 {search._pwl(video)}",
            f"Rvideo video_source video {search.SOURCE:g}",
            "",
            "* column",
            f"Vsmp smp 0 {search._pwl(own)}",
            f"Vsmpb smpb 0 {search._pwl([(moment, vdd - level) for moment, level in own])}",
            "Xswitch video hold smp smpb vdd vdd vdd smpb vdd 0 switch",
            "Xhold hold 0 hold_cap",
            f"Cload hold 0 {search.HOLD_LOAD:g}",
            f"Cwire hold 0 {search.HOLD_WIRE:g}",
            "",
            "* next column, closing at T",
            f"Vsmp_next smp_next 0 {search._pwl(neighbour)}",
            f"Vsmpb_next smpb_next 0 {search._pwl([(moment, vdd - level) for moment, level in neighbour])}",
            "Xswitch_next video hold_next smp_next smpb_next vdd vdd vdd smpb_next vdd 0 switch",
            "Xhold_next hold_next 0 hold_cap",
            f"Cload_next hold_next 0 {search.HOLD_LOAD:g}",
            f"Cwire_next hold_next 0 {search.HOLD_WIRE:g}",
            f".ic v(hold)={case.start:g} v(hold_next)={case.neighbour:g}",
            "",
            *search.hold_reads(stop, opened, read),
        ]) + "\n"


# SAMPLING PATH
def path_edges(edges, double, budget=BUDGET):
    """t_r and t_f from the edges testbench, t_w, 50 % fall and fall end of the mode from its own, in seconds."""
    rise, fall = (edges[name][-1] * 1e-9 for name in EDGE_FIGURES)
    width, middle, end = (double[name][-1] * 1e-9 for name in DOUBLE_FIGURES)
    span = budget.intervals * budget.period
    if not (0 < rise < search.RISE_TOP and 0 < fall < budget.fall_bound() and 0 < width < middle < end < span):
        raise search.SearchError(f"the sampling path's edges in double mode are out of reach: t_r {rise * 1e9:g} ns, "
                                 f"t_f {fall * 1e9:g} ns, t_w {width * 1e9:g} ns, fall {middle * 1e9:g} to {end * 1e9:g} ns")
    return rise, fall, width, middle, end


def equation_2(rise, fall, width, budget=BUDGET):
    """The mode's budget t_w at the built t_r and t_f, and the left side of equation 2 with the built t_w."""
    total = (1 + budget.rise_spread) * rise + (1 + budget.width_spread) * width + (1 + budget.fall_spread) * fall
    return budget.width(rise, fall), total


def bound(budget=BUDGET):
    return budget.intervals * budget.period * (1 - budget.period_spread)


def margin(rpv, band=search.BAND):
    return band - abs(rpv - 100)


# PARALLEL RUNS
def _simulate(run):
    corner, case = run.corner, run.case
    key = (corner.process, corner.res, corner.cap)
    if key not in search._models:
        search._models[key] = ngspice.models(*key)
    name = f"{corner.name}_{case.video:g}_{case.previous:g}_{case.neighbour:g}_{case.following}".replace(".", "p")
    figures = ngspice.run(run.deck(search._models[key]), search._folder, name, ("held_open", "held_after"))
    return figures["held_open"][-1], figures["held_after"][-1]


def _simulate_path(job):
    name, bench, deck, wanted = job
    return ngspice.run(deck, search._folder, f"{bench}_{name}", wanted)


class Simulator(search.Simulator):
    """The search's process pool, on the built switch in double mode."""

    def path(self):
        """Edges at every corner: t_r and t_f from the edges testbench, the rest from the mode's own."""
        self.step = "path"
        locked = {entry["name"]: entry for entry in netlists.corners()}
        netlist = netlists.netlist(self.work / "path").resolve()
        jobs = []
        for name in self.corners:
            header = netlists.header(locked[name])
            jobs += [(name, "edges", search.path_deck(header, netlist), search.PATH_FIGURES),
                     (name, "edges_double", search.path_deck(header, netlist, EDGES_DOUBLE_DECK), DOUBLE_FIGURES)]
        figures = iter(self.pool.map(_simulate_path, jobs))
        found = {name: path_edges(next(figures), next(figures)) for name in self.corners}
        for name, values in found.items():
            for quantity, value in zip(("built_t_r_ns", "built_t_f_ns", "built_t_w_ns", "smp_fall_mid_ns",
                                        "smp_fall_end_ns"), values):
                self.log(corner=name, quantity=quantity, value=value * 1e9)
        return found

    def held(self, runs):
        """RPV in % of each run, logged with its margin to the band."""
        values = []
        for run, (opened, after) in zip(runs, self.pool.map(_simulate, runs)):
            case = run.case
            values.append(100 * after / case.video)
            point = dict(t_r_ns=run.pulse[0] * 1e9, t_w_ns=run.pulse[1] * 1e9, t_f_ns=run.pulse[2] * 1e9,
                         corner=case.corner, video_v=case.video, previous_v=case.previous,
                         neighbour_v=case.neighbour, next_level=case.following)
            self.log(**point, quantity="open_error_mv", value=(opened - case.video) * 1e3)
            self.log(**point, quantity="rpv_pct", value=values[-1])
            self.log(**point, quantity="rpv_margin_pct", value=margin(values[-1]))
        return values


# STEPS
def check(simulator, switch=SWITCH):
    if "tt" not in simulator.corners:
        raise search.SearchError("the corners hold no tt, so equation 2 has no nominal")
    built = simulator.path()
    nmos, pmos = built_widths(Path(switch).read_text())

    simulator.step = "budget"
    budgets = {}
    for name, (rise, fall, width, _, _) in built.items():
        allowed, total = budgets[name] = equation_2(rise, fall, width)
        simulator.log(corner=name, quantity="t_w_budget_ns", value=allowed * 1e9)
        simulator.log(corner=name, quantity="equation_2_ns", value=total * 1e9)
        simulator.log(corner=name, quantity="equation_2_met", value=int(total <= bound()))

    simulator.step = "check_built"
    cases = all_cases(list(simulator.corners))
    runs = []
    for case in cases:
        rise, fall, width, _, _ = built[case.corner]
        runs.append(Run(simulator.corners[case.corner], (rise, search.flat_width(width, rise, fall), fall), case, switch))
    rpvs = dict(zip(cases, simulator.held(runs)))

    simulator.step = "margin"
    worst = {}
    for case, value in rpvs.items():
        key = (case.corner, case.kind, case.following)
        if key not in worst or margin(value) < margin(rpvs[worst[key]]):
            worst[key] = case
    for (name, kind, following), case in sorted(worst.items()):
        simulator.log(corner=name, video_v=case.video, previous_v=case.previous, neighbour_v=case.neighbour,
                      next_level=following, quantity=f"worst_margin_{kind}_pct", value=margin(rpvs[case]))
    return dict(built=built, nmos=nmos, pmos=pmos, budgets=budgets, rpvs=rpvs, worst=worst)


# RECORD
FIELDS = ("step", "t_r_ns", "t_w_ns", "t_f_ns", "corner", "video_v", "previous_v", "neighbour_v", "next_level",
          "quantity", "value")


def write_rows(path, rows, command):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    stamp = datetime.datetime.now().astimezone().strftime("%Y-%m-%d %H:%M %Z")
    try:
        note = netlists.netlist_note()
    except ngspice.SimulationError:
        note = "no column netlist, none was made"
    with path.open("w", newline="") as handle:
        handle.write(f"# generated by thrensa/search_double.py on {stamp}: {command}; edges from "
                     f"benches/edges.sp and benches/edges_double.sp on the {note}, column and next column each with "
                     "cells/switch.spice at code 8 and cells/hold_cap.spice, no mismatch\n")
        writer = csv.DictWriter(handle, FIELDS, restval="")
        writer.writeheader()
        for row in rows:
            writer.writerow({key: f"{value:.6g}" if isinstance(value, float) else value for key, value in row.items()})


def summary_rows(result):
    rpvs = result["rpvs"]
    low, high = min(rpvs, key=rpvs.get), max(rpvs, key=rpvs.get)
    allowed, total = result["budgets"]["tt"]
    rows = [("w_n_um", result["nmos"]), ("w_p_um", result["pmos"]), ("band_pct", search.BAND),
            ("rpv_min_pct", rpvs[low]), ("rpv_max_pct", rpvs[high]),
            ("rpv_margin_min_pct", min(margin(value) for value in rpvs.values())),
            ("check_inside_band", int(all(margin(value) >= 0 for value in rpvs.values()))),
            ("t_w_budget_tt_ns", allowed * 1e9), ("built_t_w_tt_ns", result["built"]["tt"][2] * 1e9),
            ("equation_2_tt_ns", total * 1e9), ("equation_2_bound_ns", bound() * 1e9),
            ("equation_2_met", int(all(total <= bound() for _, total in result["budgets"].values())))]
    return [dict(step="summary", quantity=name, value=value) for name, value in rows]


def main(options, command):
    jobs = max(1, JOBS if options.jobs is None else options.jobs)
    simulator = Simulator(search.corners(), jobs, options.work or WORK)
    result, wall = search.run_recorded(simulator, check, summary_rows, "summary", jobs, options.output or RESULT, command,
                                       write_rows)
    if result is None:
        return 1

    print(f"built switch: W_n = {result['nmos']:.2f} um, W_p = {result['pmos']:.2f} um at code 8")
    for name, (rise, fall, width, middle, end) in result["built"].items():
        allowed, total = result["budgets"][name]
        print(f"{name}: t_r {rise * 1e9:.3f} ns, t_f {fall * 1e9:.3f} ns, t_w {width * 1e9:.1f} ns against "
              f"{allowed * 1e9:.1f} ns from equation 2 ({total * 1e9:.1f} of {bound() * 1e9:g} ns), "
              f"SMP fall {middle * 1e9:.1f} to {end * 1e9:.1f} ns")
    for (name, kind, _), case in sorted(result["worst"].items()):
        value = result["rpvs"][case]
        print(f"{name} {kind}: RPV {value:.3f} %, margin {margin(value):.3f} points ({case})")
    print(f"wall time {wall:.0f} s on {jobs} workers")

    failed = False
    if any(margin(value) < 0 for value in result["rpvs"].values()):
        print(f"search failed: a double-mode case leaves RPV outside 100 +- {search.BAND} %", file=sys.stderr)
        failed = True
    if any(total > bound() for _, total in result["budgets"].values()):
        print(f"search failed: the built t_w breaks equation 2 ({bound() * 1e9:g} ns) at "
              + ", ".join(name for name, (_, total) in result["budgets"].items() if total > bound()), file=sys.stderr)
        failed = True
    return int(failed)
