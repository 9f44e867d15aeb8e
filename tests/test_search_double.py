import csv
from dataclasses import astuple
from pathlib import Path

import pytest

from thrensa import corners, ngspice, search, search_double
from thrensa.search_double import NOMINAL, Case, Condition, Edges

CASES = Path(__file__).parent / "cases"
LIMITS = (130e-9, 196e-9)


def synthetic_edges():
    with open(CASES / "search_double_edges.csv") as stream:
        table = csv.DictReader(line for line in stream if not line.startswith("#"))
        return {Condition(row["corner"], float(row["ibias_a"])):
                Edges(*(float(row[name]) * 1e-9 for name in ("t_r_ns", "t_f_ns", "t_w_ns", "smp_fall_mid_ns",
                                                               "smp_fall_end_ns")))
                for row in table}


# EQUATION 2
def test_spreads_and_both_sides_of_equation_2_by_hand():
    found = synthetic_edges()
    epsilons = search_double.spreads(found)
    assert epsilons["rise"] == (pytest.approx(0.25), Condition("ss_cold", 9e-6))
    assert epsilons["fall"] == (pytest.approx(0.3), Condition("ff_hot", 11e-6))
    assert epsilons["width"] == (pytest.approx(2 / 17), Condition("ff_hot", 11e-6))

    values = {name: value for name, (value, _) in epsilons.items()}
    left, right = search_double.equation_2(found[NOMINAL], values)
    assert left == pytest.approx(1.25e-9 + 190e-9 + 0.39e-9)
    assert right == pytest.approx(196e-9)
    assert search_double.budget_width(found[NOMINAL], values) == pytest.approx(194.36e-9 * 17 / 19)


def test_spreads_need_the_nominal():
    found = synthetic_edges()
    del found[NOMINAL]
    with pytest.raises(search.SearchError, match="tt at 10 uA"):
        search_double.spreads(found)


def test_window_over_the_conditions():
    timing = search_double.window(synthetic_edges())
    assert timing["middle"] == (pytest.approx(151e-9), Condition("ff_hot", 11e-6))
    assert timing["end"] == (pytest.approx(190.6e-9), Condition("tt", 9e-6))
    assert search_double.window_misses(timing, LIMITS) == []
    misses = search_double.window_misses(timing, (152e-9, 190e-9))
    assert len(misses) == 2 and "ff_hot at 11 uA" in misses[0] and "tt at 9 uA" in misses[1]


def test_window_limits_come_from_the_project_rows():
    assert search_double.window_limits() == pytest.approx(LIMITS)


# WORST PICKS
@pytest.mark.parametrize("first, second", [("a", "b"), ("b", "a")])
def test_the_larger_spread_wins_in_either_order(first, second):
    values = {first: {"a": 1.1, "b": 0.8}[first], second: {"a": 1.1, "b": 0.8}[second]}
    assert list(values) == [first, second]
    assert search_double.spread(values, 1.0) == (pytest.approx(0.2), "b")


@pytest.mark.parametrize("order", [1, -1])
def test_the_window_ends_in_either_order(order):
    early = Condition("ff_hot", 11e-6)
    late = Condition("ss_cold", 9e-6)
    found = dict([(early, Edges(1e-9, 0.3e-9, 150e-9, 151e-9, 152e-9)),
                  (late, Edges(1e-9, 0.3e-9, 190e-9, 191e-9, 192e-9))][::order])
    timing = search_double.window(found)
    assert timing["middle"][1] == early and timing["end"][1] == late


@pytest.mark.parametrize("order", [1, -1])
def test_the_least_margin_case_in_either_order(order):
    low = Case("tt", 0.8, 0.8, 0.8, "far")
    high = Case("tt", 2.8, 2.8, 2.8, "far")
    rpvs = dict([(low, 99.8), (high, 100.3)][::order])
    worst = search_double.worst_cases(rpvs)
    assert worst == {("tt", 10e-6, "b_equals_a", "far"): high}


# CHECK WITHOUT NGSPICE
class FakeSimulator:
    def __init__(self, found, rpv=100.0):
        self.corners = search.corners()
        self.found = found
        self.rpv = rpv
        self.rows = []
        self.step = ""

    def log(self, **row):
        self.rows.append(dict(step=self.step, **row))

    def path(self):
        return self.found

    def held(self, runs):
        return [self.rpv] * len(runs)


def band_edges(changes=()):
    found = {condition: Edges(1e-9, 0.3e-9, 174e-9, 175e-9, 175.5e-9)
             for condition in search_double.band_conditions(list(search.corners()))}
    found[Condition("ff_hot", 11e-6)] = Edges(1e-9, 0.3e-9, 150e-9, 151e-9, 151.5e-9)
    return found | dict(changes)


def test_equation_2_is_printed_but_does_not_fail_the_check():
    simulator = FakeSimulator(band_edges())
    result = search_double.check(simulator, limits=LIMITS)
    left, right = result["equation"]
    assert left == pytest.approx(1e-9 + 174e-9 * (1 + 24 / 174) + 0.3e-9) and left > right
    assert search_double.failures(result) == []
    summary = {row["quantity"]: row["value"] for row in search_double.summary_rows(result)}
    assert (summary["equation_2_met"], summary["window_met"], summary["check_inside_band"]) == (0, 1, 1)

    epsilon = next(row for row in simulator.rows if row["quantity"] == "epsilon_w")
    assert (epsilon["corner"], epsilon["ibias_ua"], epsilon["value"]) == ("ff_hot", pytest.approx(11), pytest.approx(24 / 174))
    assert "period spread" in next(row for row in simulator.rows if row["quantity"] == "epsilon_T")["note"]
    assert len(result["rpvs"]) == 7 * 18
    assert {case.condition for case in result["rpvs"]} == set(search_double.band_conditions(list(search.corners())))


def test_a_late_fall_end_or_a_case_out_of_band_fails_the_check():
    slow = {Condition("ss_cold", 9e-6): Edges(1.2e-9, 0.35e-9, 195e-9, 196e-9, 197e-9)}
    late = search_double.check(FakeSimulator(band_edges(slow)), limits=LIMITS)
    assert [line for line in search_double.failures(late) if "fall end" in line and "ss_cold at 9 uA" in line]
    outside = search_double.check(FakeSimulator(band_edges(), rpv=99.4), limits=LIMITS)
    assert search_double.failures(outside) == [f"a double-mode case leaves RPV outside 100 +- {search.BAND} %"]


# CONDITIONS AND DECKS
def test_every_corner_and_crossing_at_three_bias_references():
    table = search_double.conditions(corners.corners())
    assert len(table) == 12 * 3 and NOMINAL in table
    assert {condition.bias for condition in table} == {9e-6, 10e-6, 11e-6}
    assert table[Condition("ff_hot_high_rc", 11e-6)]["res"] == "high"
    assert [str(condition) for condition in search_double.band_conditions(list(search.corners()))][-2:] == \
        ["ss_cold at 9 uA", "ff_hot at 11 uA"]
    with pytest.raises(search.SearchError, match="ss_cold"):
        search_double.band_conditions(["tt", "ff_hot"])


def test_bias_reference_is_set_by_the_one_param_line(tmp_path):
    deck = "title\n.param ibias=10u\nIbias vdd ibias {ibias}\n"
    assert search_double.with_bias(deck, 9e-6) == "title\n.param ibias=9e-06\nIbias vdd ibias {ibias}\n"
    with pytest.raises(search.SearchError, match="0 .param ibias"):
        search_double.with_bias("title\nIbias vdd ibias 10u\n", 9e-6)
    with pytest.raises(search.SearchError, match="2 .param ibias"):
        search_double.with_bias(deck + ".param ibias=11u\n", 9e-6)
    for bench in (search.EDGES_DECK, search_double.EDGES_DOUBLE_DECK):
        text = search_double.path_deck(".param vdd=4.5\n", tmp_path / "cells.spice", bench, 11e-6)
        assert text.count(".param ibias") == 1 and ".param ibias=1.1e-05" in text and "{ibias}" in text


def test_edges_from_both_benches():
    edges = ngspice.parse("tr_ns = 0.987\nsmp_fall_ns = 0.305\ntw_ns = 72.3\n", search_double.EDGE_FIGURES)
    double = ngspice.parse("tw_ns = 173.2\nsmp_fall_mid_ns = 174.1\nsmp_fall_end_ns = 174.3\n",
                           search_double.DOUBLE_FIGURES)
    found = search_double.read_edges(edges, double)
    assert astuple(found) == pytest.approx((0.987e-9, 0.305e-9, 173.2e-9, 174.1e-9, 174.3e-9))
    with pytest.raises(search.SearchError, match="out of reach"):
        search_double.read_edges(edges, {"tw_ns": [173.2], "smp_fall_mid_ns": [174.1], "smp_fall_end_ns": [-1.0]})
    with pytest.raises(search.SearchError, match="flat top"):
        Edges(3e-9, 1e-9, 2e-9, 3e-9, 4e-9).pulse()


def test_built_widths_of_the_switch_netlist():
    assert search_double.built_widths(search_double.SWITCH.read_text()) == pytest.approx((1.58, 3.94))
    with pytest.raises(search.SearchError, match="single NMOS"):
        search_double.built_widths(".subckt switch video hold smp smpb g0 g1 g2 g3 vdd vss\n.ends switch\n")


# SWITCH DECK
def _points(deck, name):
    line = next(line for line in deck.splitlines() if line.startswith(f"{name} "))
    values = [float(word) for word in line[line.index("(") + 1:line.index(")")].split()]
    return list(zip(values[::2], values[1::2]))


def _level(points, moment):
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if t0 <= moment <= t1:
            return v0 + (moment - t0) * (v1 - v0) / (t1 - t0)
    return points[-1][1]


def _crossing(points, level, rising):
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if (v0 < level <= v1) if rising else (v0 > level >= v1):
            return t0 + (level - v0) * (t1 - t0) / (v1 - v0)
    raise AssertionError("no crossing")


def test_double_deck_steps_the_video_and_closes_the_neighbour_at_t():
    corner = search.corners()["tt"]
    case = Case("tt", 1.65, 0.8, 0.8, "far")
    pulse = Edges(0.9e-9, 0.3e-9, 150e-9, 151e-9, 152e-9).pulse()
    deck = search_double.Run(corner, pulse, case).deck("* no models")
    period, vdd = 100e-9, corner.vdd

    video = _points(deck, "Vvideo")
    assert _level(video, period - 1e-12) == pytest.approx(0.8)
    assert _level(video, period + search.VIDEO_EDGE) == pytest.approx(1.65)
    assert _level(video, 2 * period) == pytest.approx(1.65)
    assert _level(video, 2 * period + search.VIDEO_EDGE) == pytest.approx(2.8)

    own, neighbour = _points(deck, "Vsmp"), _points(deck, "Vsmp_next")
    assert _crossing(own, 0.9 * vdd, True) == pytest.approx(0.9e-9)
    assert _crossing(own, 0.5 * vdd, False) - _crossing(own, 0.5 * vdd, True) == pytest.approx(150e-9)
    assert _crossing(own, 0.1 * vdd, False) - _crossing(own, 0.9 * vdd, False) == pytest.approx(0.3e-9)
    assert _level(neighbour, period) == 0
    assert _crossing(neighbour, 0.9 * vdd, True) == pytest.approx(period + 0.9e-9)
    assert _crossing(neighbour, 0.5 * vdd, False) == pytest.approx(period + _crossing(own, 0.5 * vdd, False))
    for name, smp in (("Vsmpb", own), ("Vsmpb_next", neighbour)):
        complement = _points(deck, name)
        assert [moment for moment, _ in complement] == [moment for moment, _ in smp]
        assert [vdd - level for _, level in complement] == pytest.approx([level for _, level in smp])

    assert "Xswitch_next video hold_next smp_next smpb_next vdd vdd vdd smpb_next vdd 0 switch" in deck
    assert ".ic v(hold)=0.8 v(hold_next)=0.8" in deck
    read = float(deck.split("find v(hold) at=")[-1].split()[0])
    assert read == pytest.approx(2 * period + search.VIDEO_EDGE + search.READ_DELAY)


def test_double_cases_cover_b_equal_to_a_and_a_equal_to_v():
    cases = search_double.all_cases(["tt"])
    assert len(cases) == 18
    for video in search.VIDEOS:
        for following in ("far", "target"):
            found = {(case.previous, case.neighbour) for case in cases if case.video == video and case.following == following}
            assert found == {(0.8, 0.8), (2.8, 2.8), (video, search.far_end(video))}
    near = Case("tt", 1.65, 1.65, 0.8, "target")
    assert (near.kind, near.start, near.after) == ("a_equals_v", 2.8, 1.65)
    assert Case("tt", 1.65, 2.8, 2.8, "far").start == 2.8
    assert {case.condition for case in search_double.all_cases(["ss_cold"], 9e-6)} == {Condition("ss_cold", 9e-6)}


# SIMULATOR FAILURES
@pytest.mark.parametrize("name, status, message", [
    ("search_ngspice_missing.txt", 0, "held_after"),
    ("search_ngspice_failed.txt", 0, "held_after"),
    ("search_ngspice_garbled.txt", 0, "held_after"),
    ("search_ngspice_missing.txt", 1, "exit code 1"),
])
def test_bad_simulator_output_raises_on_the_switch_deck(fake_ngspice, tmp_path, name, status, message):
    fake_ngspice(name, status)
    table = search.corners()
    simulator = search_double.Simulator(table, 1, tmp_path / "work")
    run = search_double.Run(table["tt"], (1e-9, 150e-9, 0.3e-9), Case("tt", 1.65, 0.8, 0.8, "far"))
    try:
        with pytest.raises(ngspice.SimulationError, match=message):
            simulator.held([run])
    finally:
        simulator.close()


@pytest.mark.parametrize("name", ["search_double_edges_missing.txt", "search_double_edges_garbled.txt"])
def test_command_fails_on_a_missing_or_garbled_edge(fake_ngspice, tmp_path, monkeypatch, capsys, name):
    # a stand-in column netlist, so that no layout is drawn or extracted here
    monkeypatch.setattr(search_double.netlists, "netlist", lambda folder: tmp_path / "cells.spice")
    fake_ngspice(name)
    record = tmp_path / "search_double.csv"
    assert search_double.main(["-j", "1", "--output", str(record), "--work", str(tmp_path / "work")]) != 0
    assert "search failed" in capsys.readouterr().err
    lines = record.read_text().splitlines()
    assert lines[0].startswith("# generated by thrensa/search_double.py")
    assert "python3 -m thrensa.search_double -j 1" in lines[0]
    assert lines[-1].startswith("failed,") and "smp_fall_end_ns" in lines[-1]
