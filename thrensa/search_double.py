"""Double sampling: the built switch and its neighbour on one bus, the pulse window and the pulse budget of the mode."""

import argparse
import csv
import datetime
import math
import re
import sys
from dataclasses import astuple, dataclass, replace
from pathlib import Path

from . import corners as netlists
from . import crossings, ngspice, search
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

# BIAS REFERENCE
NOMINAL_BIAS = 10e-6
BIASES = (9e-6, NOMINAL_BIAS, 11e-6)          # 10 uA +-10 %
BIAS_ENDS = (("ss_cold", 9e-6), ("ff_hot", 11e-6))   # longest and shortest pulse, added to the band check
WINDOW_ROWS = ("double_fall_mid", "double_fall_end")


# CONDITIONS
@dataclass(frozen=True, order=True)
class Condition:
    name: str       # locked corner or crossing
    bias: float     # bias reference, A

    def __str__(self):
        return f"{self.name} at {self.bias * 1e6:g} uA"


NOMINAL = Condition("tt", NOMINAL_BIAS)


def conditions(locked):
    """Settings of every locked corner and crossing, each at every bias reference."""
    table = {entry["name"]: entry for entry in list(locked) + crossings.crossings(locked)}
    return {Condition(name, bias): entry for name, entry in table.items() for bias in BIASES}


# CASES
@dataclass(frozen=True, order=True)
class Case:
    corner: str
    video: float        # v, on the bus from T
    previous: float     # a, the previous column's level on the bus until T
    neighbour: float    # b, the next column's hold when its switch closes at T
    following: str      # bus level after 2T, a key of NEXT_LEVELS
    bias: float = NOMINAL_BIAS

    @property
    def condition(self):
        return Condition(self.corner, self.bias)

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
        where = self.corner if self.bias == NOMINAL_BIAS else str(self.condition)
        return (f"{where} {self.video:g} V after {self.previous:g} V, neighbour from {self.neighbour:g} V, "
                f"next at {NEXT_LEVELS[self.following]}")


def all_cases(corner_names, bias=NOMINAL_BIAS):
    cases = []
    for name in corner_names:
        for video in search.VIDEOS:
            for following in NEXT_LEVELS:
                cases += [Case(name, video, level, level, following, bias) for level in PREVIOUS_LEVELS]
                cases.append(Case(name, video, video, far_end(video), following, bias))
    return cases


def band_conditions(corner_names):
    """Every corner at the nominal bias reference, then the two bias ends."""
    found = [Condition(name, NOMINAL_BIAS) for name in corner_names]
    for name, bias in BIAS_ENDS:
        if name not in corner_names:
            raise search.SearchError(f"the corners hold no {name}, so the band check misses a bias end")
        found.append(Condition(name, bias))
    return found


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


# DECKS
def with_bias(deck, bias, name="the deck"):
    """The deck with its bias reference set to bias, by its one .param ibias line."""
    deck, count = re.subn(r"(?mi)^\.param\s+ibias\s*=.*$", f".param ibias={bias:g}", deck)
    if count != 1:
        raise search.SearchError(f"{name} has {count} .param ibias lines, one expected")
    return deck


def path_deck(header, netlist, deck, bias):
    return with_bias(search.path_deck(header, netlist, deck), bias, Path(deck).name)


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
@dataclass(frozen=True)
class Edges:
    rise: float     # t_r, edges testbench
    fall: float     # t_f, edges testbench
    width: float    # t_w between the 50 % points, double-mode edges testbench
    middle: float   # SMP 50 % fall after the strobe's 50 % rise
    end: float      # SMP 10 % fall after the strobe's 50 % rise

    def pulse(self):
        """t_r, flat top and t_f of the switch deck's SMP."""
        flat = search.flat_width(self.width, self.rise, self.fall)
        if flat <= 0:
            raise search.SearchError(f"t_w {self.width * 1e9:g} ns leaves no flat top between t_r and t_f")
        return self.rise, flat, self.fall


EDGE_QUANTITIES = ("built_t_r_ns", "built_t_f_ns", "built_t_w_ns", "smp_fall_mid_ns", "smp_fall_end_ns")
EDGE_NAMES = {"rise": "t_r", "width": "t_w", "fall": "t_f"}


def read_edges(edges, double):
    """The edges of one condition, in seconds, from the figures of both testbenches."""
    rise, fall = (edges[name][-1] * 1e-9 for name in EDGE_FIGURES)
    width, middle, end = (double[name][-1] * 1e-9 for name in DOUBLE_FIGURES)
    if not (0 < rise < search.RISE_TOP and 0 < fall and 0 < width < middle < end):
        raise search.SearchError(f"the sampling path's edges are out of reach: t_r {rise * 1e9:g} ns, "
                                 f"t_f {fall * 1e9:g} ns, t_w {width * 1e9:g} ns, fall {middle * 1e9:g} to {end * 1e9:g} ns")
    return Edges(rise, fall, width, middle, end)


# EQUATION 2
def spread(values, nominal):
    """(spread, condition) of one edge: its largest distance from the nominal over the conditions, relative to it."""
    if not nominal > 0:
        raise search.SearchError(f"a nominal edge of {nominal:g} gives no relative spread")
    condition = max(sorted(values), key=lambda key: abs(values[key] - nominal))
    return abs(values[condition] - nominal) / nominal, condition


def spreads(found, nominal=NOMINAL):
    """e_r, e_w and e_f, each with the condition that sets it, keyed by the Edges field of the edge."""
    if nominal not in found:
        raise search.SearchError(f"no edges at {nominal}, so the spreads have no nominal")
    return {name: spread({condition: getattr(edges, name) for condition, edges in found.items()},
                         getattr(found[nominal], name)) for name in EDGE_NAMES}


def equation_2(edges, epsilons, budget=BUDGET):
    """Left side (1 + e_r)t_r + (1 + e_w)t_w + (1 + e_f)t_f at the nominal edges, and right side 2T(1 - e_T)."""
    left = sum((1 + epsilons[name]) * getattr(edges, name) for name in EDGE_NAMES)
    return left, budget.span()


def budget_width(edges, epsilons, budget=BUDGET):
    """The t_w that equation 2 leaves at the nominal t_r and t_f and the measured spreads."""
    spare = budget.span() - (1 + epsilons["rise"]) * edges.rise - (1 + epsilons["fall"]) * edges.fall
    return spare / (1 + epsilons["width"])


# WINDOW
def window_limits(path=netlists.CONFIG):
    """Least 50 % fall and greatest fall end in double mode, in seconds, from the project's rows."""
    _, rows = crossings.configuration(path)
    table = {row["name"]: row for row in rows}
    try:
        return table[WINDOW_ROWS[0]]["min"] * 1e-9, table[WINDOW_ROWS[1]]["max"] * 1e-9
    except KeyError as missing:
        raise search.SearchError(f"{Path(path).name} gives no limit for {missing}") from None


def window(found):
    """(value, condition) of the earliest 50 % fall and of the latest fall end over the conditions."""
    early = min(sorted(found), key=lambda condition: found[condition].middle)
    late = max(sorted(found), key=lambda condition: found[condition].end)
    return dict(middle=(found[early].middle, early), end=(found[late].end, late))


def window_misses(timing, limits):
    """A line for each end of the window that is not held."""
    (middle, early), (end, late) = timing["middle"], timing["end"]
    misses = []
    if middle < limits[0]:
        misses.append(f"SMP 50 % fall at {middle * 1e9:.1f} ns, before {limits[0] * 1e9:g} ns ({early})")
    if end > limits[1]:
        misses.append(f"SMP fall end at {end * 1e9:.1f} ns, after {limits[1] * 1e9:g} ns ({late})")
    return misses


# BAND
def margin(rpv, band=search.BAND):
    return band - abs(rpv - 100)


def worst_cases(rpvs):
    """The case of least margin for each condition, kind and next level."""
    worst = {}
    for case in sorted(rpvs):
        key = (case.corner, case.bias, case.kind, case.following)
        if key not in worst or margin(rpvs[case]) < margin(rpvs[worst[key]]):
            worst[key] = case
    return worst


# PARALLEL RUNS
def _simulate(run):
    corner, case = run.corner, run.case
    key = (corner.process, corner.res, corner.cap)
    if key not in search._models:
        search._models[key] = ngspice.models(*key)
    name = (f"{corner.name}_{case.bias * 1e6:g}u_{case.video:g}_{case.previous:g}_{case.neighbour:g}_"
            f"{case.following}").replace(".", "p")
    figures = ngspice.run(run.deck(search._models[key]), search._folder, name, ("held_open", "held_after"))
    return figures["held_open"][-1], figures["held_after"][-1]


def _simulate_path(job):
    condition, bench, deck, wanted = job
    return ngspice.run(deck, search._folder, f"{bench}_{condition.name}_{condition.bias * 1e6:g}u", wanted)


class Simulator(search.Simulator):
    """The search's process pool, on the built switch in double mode."""

    def path(self):
        """Edges of every condition: t_r and t_f from the edges testbench, the rest from the mode's own."""
        self.step = "path"
        table = conditions(netlists.corners())
        netlist = netlists.netlist(self.work / "path").resolve()
        headers = {}
        jobs = []
        for condition, settings in table.items():
            if condition.name not in headers:
                headers[condition.name] = netlists.header(settings)
            header = headers[condition.name]
            jobs += [(condition, "edges", path_deck(header, netlist, search.EDGES_DECK, condition.bias), EDGE_FIGURES),
                     (condition, "edges_double", path_deck(header, netlist, EDGES_DOUBLE_DECK, condition.bias),
                      DOUBLE_FIGURES)]
        figures = iter(self.pool.map(_simulate_path, jobs))
        found = {condition: read_edges(next(figures), next(figures)) for condition in table}
        for condition, edges in found.items():
            for quantity, value in zip(EDGE_QUANTITIES, astuple(edges)):
                self.log(corner=condition.name, ibias_ua=condition.bias * 1e6, quantity=quantity, value=value * 1e9)
        return found

    def held(self, runs):
        """RPV in % of each run, logged with its margin to the band."""
        values = []
        for run, (opened, after) in zip(runs, self.pool.map(_simulate, runs)):
            case = run.case
            values.append(100 * after / case.video)
            point = dict(t_r_ns=run.pulse[0] * 1e9, t_w_ns=run.pulse[1] * 1e9, t_f_ns=run.pulse[2] * 1e9,
                         corner=case.corner, ibias_ua=case.bias * 1e6, video_v=case.video, previous_v=case.previous,
                         neighbour_v=case.neighbour, next_level=case.following)
            self.log(**point, quantity="open_error_mv", value=(opened - case.video) * 1e3)
            self.log(**point, quantity="rpv_pct", value=values[-1])
            self.log(**point, quantity="rpv_margin_pct", value=margin(values[-1]))
        return values


# STEPS
def check(simulator, switch=SWITCH, limits=None):
    limits = limits or window_limits()
    found = simulator.path()
    nmos, pmos = built_widths(Path(switch).read_text())

    simulator.step = "equation_2"
    epsilons = spreads(found)
    nominal = found[NOMINAL]
    values = {name: value for name, (value, _) in epsilons.items()}
    left, right = equation_2(nominal, values)
    for name, symbol in EDGE_NAMES.items():
        simulator.log(corner=NOMINAL.name, ibias_ua=NOMINAL.bias * 1e6, quantity=f"nominal_{symbol}_ns",
                      value=getattr(nominal, name) * 1e9)
    for name, symbol in EDGE_NAMES.items():
        value, condition = epsilons[name]
        simulator.log(corner=condition.name, ibias_ua=condition.bias * 1e6, quantity=f"epsilon_{symbol[-1]}", value=value)
    simulator.log(quantity="epsilon_T", value=BUDGET.period_spread,
                  note="the budget's period spread, since the bench's T has none")
    simulator.log(quantity="left_side_ns", value=left * 1e9)
    simulator.log(quantity="right_side_ns", value=right * 1e9)
    simulator.log(quantity="t_w_equation_2_ns", value=budget_width(nominal, values) * 1e9)
    simulator.log(quantity="equation_2_met", value=int(left <= right))

    simulator.step = "window"
    timing = window(found)
    for key, label, limit in (("middle", "smp_fall_mid_min_ns", limits[0]), ("end", "smp_fall_end_max_ns", limits[1])):
        value, condition = timing[key]
        simulator.log(corner=condition.name, ibias_ua=condition.bias * 1e6, quantity=label, value=value * 1e9,
                      note=f"limit {limit * 1e9:g} ns")
    simulator.log(quantity="window_met", value=int(not window_misses(timing, limits)))

    simulator.step = "check_built"
    band = band_conditions(list(simulator.corners))
    cases = []
    for condition in band:
        cases += all_cases([condition.name], condition.bias)
    runs = [Run(simulator.corners[case.corner], found[case.condition].pulse(), case, switch) for case in cases]
    rpvs = dict(zip(cases, simulator.held(runs)))

    simulator.step = "margin"
    worst = worst_cases(rpvs)
    for (name, bias, kind, following), case in sorted(worst.items()):
        simulator.log(corner=name, ibias_ua=bias * 1e6, video_v=case.video, previous_v=case.previous,
                      neighbour_v=case.neighbour, next_level=following, quantity=f"worst_margin_{kind}_pct",
                      value=margin(rpvs[case]))
    return dict(found=found, nmos=nmos, pmos=pmos, epsilons=epsilons, equation=(left, right),
                width=budget_width(nominal, values), timing=timing, limits=limits, band=band, rpvs=rpvs, worst=worst)


def failures(result):
    """A line for each check that fails: the band and the window, not equation 2."""
    found = window_misses(result["timing"], result["limits"])
    if any(margin(value) < 0 for value in result["rpvs"].values()):
        found.append(f"a double-mode case leaves RPV outside 100 +- {search.BAND} %")
    return found


# RECORD
FIELDS = ("step", "t_r_ns", "t_w_ns", "t_f_ns", "corner", "ibias_ua", "video_v", "previous_v", "neighbour_v",
          "next_level", "quantity", "value", "note")


def write_rows(path, rows, command):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    stamp = datetime.datetime.now().astimezone().strftime("%Y-%m-%d %H:%M %Z")
    try:
        note = netlists.netlist_note()
    except ngspice.SimulationError:
        note = "no column netlist, none was made"
    with path.open("w", newline="") as handle:
        handle.write(f"# generated by thrensa/search_double.py on {stamp}: {command}; edges from benches/edges.sp and "
                     f"benches/edges_double.sp at every locked corner and crossing with the bias reference at 9, 10 and "
                     f"11 uA, on the {note}; column and next column each with cells/switch.spice at code 8 and "
                     "cells/hold_cap.spice, no mismatch\n")
        writer = csv.DictWriter(handle, FIELDS, restval="")
        writer.writeheader()
        for row in rows:
            writer.writerow({key: f"{value:.6g}" if isinstance(value, float) else value for key, value in row.items()})


def summary_rows(result):
    rpvs = result["rpvs"]
    left, right = result["equation"]
    rows = [("w_n_um", result["nmos"]), ("w_p_um", result["pmos"]), ("band_pct", search.BAND),
            ("rpv_min_pct", min(rpvs.values())), ("rpv_max_pct", max(rpvs.values())),
            ("rpv_margin_min_pct", min(margin(value) for value in rpvs.values())),
            ("check_inside_band", int(all(margin(value) >= 0 for value in rpvs.values()))),
            ("window_met", int(not window_misses(result["timing"], result["limits"]))),
            ("equation_2_left_ns", left * 1e9), ("equation_2_right_ns", right * 1e9),
            ("equation_2_met", int(left <= right))]
    return [dict(step="summary", quantity=name, value=value) for name, value in rows]


def report(result, wall, jobs):
    found, nominal = result["found"], result["found"][NOMINAL]
    left, right = result["equation"]
    print(f"built switch: W_n = {result['nmos']:.2f} um, W_p = {result['pmos']:.2f} um at code 8")
    print(f"nominal edges ({NOMINAL}): t_r {nominal.rise * 1e9:.3f} ns, t_w {nominal.width * 1e9:.1f} ns, "
          f"t_f {nominal.fall * 1e9:.3f} ns")
    for name, symbol in EDGE_NAMES.items():
        value, condition = result["epsilons"][name]
        print(f"epsilon_{symbol[-1]} {value:.3f} ({condition}, {symbol} {getattr(found[condition], name) * 1e9:.3f} ns)")
    print(f"epsilon_T {BUDGET.period_spread:g} (the budget's period spread, since the bench's T has none)")
    print(f"equation 2: left side {left * 1e9:.1f} ns, 2T(1 - epsilon_T) {right * 1e9:.1f} ns, "
          f"{'met' if left <= right else 'not met'}; it leaves t_w {result['width'] * 1e9:.1f} ns against the "
          f"built {nominal.width * 1e9:.1f} ns (printed, not judged)")

    (middle, early), (end, late) = result["timing"]["middle"], result["timing"]["end"]
    low, high = result["limits"]
    print(f"window over {len(found)} conditions: SMP 50 % fall {middle * 1e9:.1f} ns at the earliest ({early}), "
          f"at least {low * 1e9:g} ns; fall end {end * 1e9:.1f} ns at the latest ({late}), at most {high * 1e9:g} ns; "
          f"{'met' if not window_misses(result['timing'], result['limits']) else 'not met'}")

    for condition in result["band"]:
        edges = found[condition]
        print(f"{condition}: t_r {edges.rise * 1e9:.3f} ns, t_w {edges.width * 1e9:.1f} ns, "
              f"t_f {edges.fall * 1e9:.3f} ns, SMP fall {edges.middle * 1e9:.1f} to {edges.end * 1e9:.1f} ns")
    for (name, bias, kind, _), case in sorted(result["worst"].items()):
        value = result["rpvs"][case]
        print(f"{Condition(name, bias)} {kind}: RPV {value:.3f} %, margin {margin(value):.3f} points ({case})")
    rpvs = result["rpvs"].values()
    print(f"band on {len(rpvs)} runs: RPV {min(rpvs):.3f} to {max(rpvs):.3f} %, least margin "
          f"{min(margin(value) for value in rpvs):.3f} points, {'met' if min(map(margin, rpvs)) >= 0 else 'not met'}")
    print(f"wall time {wall:.0f} s on {jobs} workers")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m thrensa.search_double")
    parser.add_argument("-j", "--jobs", type=int, default=JOBS, help=f"parallel ngspice runs ({JOBS})")
    parser.add_argument("--output", default=str(RESULT), help="CSV record of the check")
    parser.add_argument("--work", default=str(WORK), help="run folders, one per worker")
    options = parser.parse_args(argv)
    command = " ".join(["python3 -m thrensa.search_double", *(sys.argv[1:] if argv is None else argv)])
    jobs = max(1, options.jobs)

    simulator = Simulator(search.corners(), jobs, options.work)
    result, wall = search.run_recorded(simulator, check, summary_rows, "summary", jobs, options.output, command,
                                       write_rows)
    if result is None:
        return 1
    report(result, wall, jobs)
    problems = failures(result)
    for problem in problems:
        print(f"search failed: {problem}", file=sys.stderr)
    return int(bool(problems))


if __name__ == "__main__":
    sys.exit(main())
