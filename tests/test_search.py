import csv
import math
from pathlib import Path

import numpy as np
import pytest

from thrensa import corners, ngspice, search, thresholds

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parent.parent


def rows(name):
    with open(CASES / name) as stream:
        return list(csv.DictReader(line for line in stream if not line.startswith("#")))


# WIDTH RELATION
def test_fit_recovers_the_relation():
    pairs = [(float(row["w_n_um"]), float(row["w_p_um"])) for row in rows("search_width_relation.csv")]
    slope, offset = search.fit_relation(pairs)
    assert slope == pytest.approx(2.75, abs=0.01)
    assert offset == pytest.approx(-0.39, abs=0.03)


@pytest.mark.parametrize("pairs", [[(2.0, 5.1)], [(2.0, 5.1), (2.0, 5.2)], [(2.0, 5.1), (3.0, math.nan)]])
def test_fit_refuses_too_few_or_bad_pairs(pairs):
    with pytest.raises(search.SearchError):
        search.fit_relation(pairs)


def test_balance_widens_the_pmos_on_a_negative_pedestal():
    # pedestal rises 1.2 mV per um of W_p and is zero on W_p = 2.75 W_n - 0.39
    def pedestals(pairs):
        return [1.2e-3 * (pmos - (2.75 * nmos - 0.39)) for nmos, pmos in pairs]

    nmos = [2.0, 4.0]
    found = search.balance_widths(pedestals, nmos, [3.78, 3.78], [12.0, 20.0])
    for width, balance in zip(nmos, found):
        assert balance == pytest.approx(2.75 * width - 0.39, abs=search.PEDESTAL_TOLERANCE)


def test_balance_refuses_a_bracket_without_a_zero():
    with pytest.raises(search.SearchError, match="does not bracket"):
        search.balance_widths(lambda pairs: [1e-3 for _ in pairs], [2.0], [3.78], [12.0])


# CASE D AND CASE E
def test_worst_picks_do_not_depend_on_order():
    values = [("tt", 99.71), ("ff_hot", 99.62), ("sf_hot", 100.31), ("fs_hot", 100.44), ("ss_cold", 100.02)]
    for order in (values, values[::-1]):
        rpvs = {search.Case(corner, "plus", 0.8): value for corner, value in order}
        lowest, highest = search.worst(rpvs, 2)
        assert [case.corner for case in lowest] == ["ff_hot", "tt"]
        assert [case.corner for case in highest] == ["fs_hot", "sf_hot"]


def test_candidates_gather_both_ends_of_the_range():
    tables = {
        1.0: {"tt": 99.1, "ff_hot": 99.8, "fs_hot": 100.1, "sf_hot": 100.0},
        8.0: {"tt": 100.2, "ff_hot": 99.3, "fs_hot": 100.9, "sf_hot": 100.4},
    }

    def evaluate(points, cases):
        return [{case: tables[width][case.corner] for case in cases} for width, _ in points]

    cases = [search.Case(corner, "minus", 1.65) for corner in tables[1.0]]
    lowest, highest = search.select_candidates(evaluate, cases, (1.0, 8.0), [(3e-9, 1e-9)], count=1)
    assert [case.corner for case in lowest] == ["tt", "ff_hot"]
    assert [case.corner for case in highest] == ["fs_hot"]


# BRACKETING SEARCH
def synthetic():
    model = {search.Case(row["corner"], row["direction"], float(row["video_v"])):
             (float(row["settle_pct"]), float(row["settle_tau_ns_um"]), float(row["injection_pct_per_um"]))
             for row in rows("search_synthetic_cases.csv")}

    def rpv(width, pulse, case):
        settle, tau, injection = model[case]
        return 100 + settle * math.exp(-search.BUDGET.width(*pulse) * 1e9 * width / tau) + injection * width

    def evaluate(points, cases):
        return [{case: rpv(width, pulse, case) for case in cases} for width, pulse in points]

    return model, rpv, evaluate


FALL = 1e-9
PULSES = [(rise, FALL) for rise in (10e-9, 20e-9, 30e-9, 40e-9, 50e-9, 60e-9)]
LOW, HIGH = 0.3, 6.0


def brute_force(rpv, cases, pulse):
    widths = np.arange(LOW, HIGH, 1e-4)
    good = [width for width in widths if all(abs(rpv(width, pulse, case) - 100) <= search.BAND for case in cases)]
    return min(good), max(good)


def test_lowest_case_is_a_plus_write_at_low_video():
    model, rpv, evaluate = synthetic()
    lowest, _ = search.worst(evaluate([(2.0, PULSES[0])], list(model))[0], 1)
    assert lowest[0] == search.Case("ff_hot", "plus", 0.8)


def test_bracket_limits_each_side_by_the_right_cases():
    model, rpv, evaluate = synthetic()
    windows = search.bracket(evaluate, PULSES, list(model), LOW, HIGH)
    for window in windows:
        minimum, maximum = brute_force(rpv, list(model), window.pulse)
        assert minimum - 1e-3 <= window.minimum <= minimum + search.WIDTH_TOLERANCE
        assert maximum - search.WIDTH_TOLERANCE <= window.maximum <= maximum + 1e-3
    assert windows[0].maximum == pytest.approx(2.75, abs=search.WIDTH_TOLERANCE)
    assert [window.minimum for window in windows] == sorted(window.minimum for window in windows)


def test_a_longer_fall_shrinks_the_window_like_a_longer_rise():
    model, rpv, evaluate = synthetic()
    short, long = search.bracket(evaluate, [(20e-9, 0.3e-9), (20e-9, 1.3e-9)], list(model), LOW, HIGH)
    assert long.minimum > short.minimum
    assert long.minimum == pytest.approx(brute_force(rpv, list(model), long.pulse)[0], abs=search.WIDTH_TOLERANCE)


def test_choice_takes_the_built_edges_and_sits_near_the_lower_edge():
    model, rpv, evaluate = synthetic()
    windows = search.bracket(evaluate, PULSES, list(model), LOW, HIGH)
    choice = search.choose(windows, 1.5, PULSES[1])
    assert (choice.rise, choice.fall) == PULSES[1]
    minimum, _ = brute_force(rpv, list(model), PULSES[1])
    assert choice.width == pytest.approx(minimum + 0.75, abs=search.WIDTH_TOLERANCE)


def test_choice_names_the_edges_that_would_hold_the_margin():
    model, rpv, evaluate = synthetic()
    windows = search.bracket(evaluate, PULSES, list(model), LOW, HIGH)
    with pytest.raises(search.SearchError, match=r"under the 1\.500 um margin; grid points that hold it: t_r 10 ns"):
        search.choose(windows, 1.5, PULSES[-1])
    with pytest.raises(search.SearchError, match="does not hold the built edges"):
        search.choose(windows, 1.5, (15e-9, FALL))


def test_a_case_out_of_band_everywhere_leaves_no_window():
    model, rpv, evaluate = synthetic()

    def shifted(points, cases):
        return [{case: value + (1.0 if case.corner == "sf_hot" else 0) for case, value in table.items()}
                for table in evaluate(points, cases)]

    windows = search.bracket(shifted, PULSES[:2], list(model), LOW, HIGH)
    with pytest.raises(search.SearchError, match="grid points that hold it: none"):
        search.choose(windows, 0.1, PULSES[0])


def test_pulse_budget():
    budget = search.Budget()
    assert budget.fall_bound() == pytest.approx(1.7e-9 / 1.3)
    rise, fall = 3e-9, 0.3e-9
    total = 1.3 * rise + 1.25 * budget.width(rise, fall) + 1.3 * fall
    assert total == pytest.approx(98e-9)
    assert budget.width(rise, 1e-9) < budget.width(rise, fall)
    with pytest.raises(search.SearchError):
        budget.width(80e-9, fall)
    with pytest.raises(search.SearchError, match="t_f"):
        budget.width(rise, 1.4e-9)


def test_edge_ranges_start_at_the_built_edge():
    assert search.edge_range(1e-9, 4e-9, 3) == pytest.approx((1e-9, 2e-9, 4e-9))
    with pytest.raises(search.SearchError):
        search.edge_range(5e-9, 4e-9)


# PULSE IN THE SWITCH DECK
def _crossing(points, level, rising):
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if (v0 < level <= v1) if rising else (v0 > level >= v1):
            return t0 + (level - v0) * (t1 - t0) / (v1 - v0)
    raise AssertionError("no crossing")


def test_deck_edges_read_as_the_edges_testbench_reads_them():
    corner = search.corners()["tt"]
    run = search.Run(corner, 2.0, 5.1, (0.9e-9, 70e-9, 0.3e-9), 0.8, 0.8)
    line = next(line for line in run.deck("* no models").splitlines() if line.startswith("Vsmp "))
    values = [float(word) for word in line[line.index("(") + 1:line.index(")")].split()]
    points = list(zip(values[::2], values[1::2]))
    vdd = corner.vdd
    assert _crossing(points, 0.9 * vdd, True) == pytest.approx(0.9e-9)
    fall = _crossing(points, 0.1 * vdd, False) - _crossing(points, 0.9 * vdd, False)
    assert fall == pytest.approx(0.3e-9)
    half = _crossing(points, 0.5 * vdd, False) - _crossing(points, 0.5 * vdd, True)
    assert search.flat_width(half, 0.9e-9, 0.3e-9) == pytest.approx(70e-9)


# SAMPLING PATH
def test_path_deck_takes_the_corner_supply(tmp_path):
    deck = tmp_path / "edges.sp"
    deck.write_text("edges title\n.param vdd=5\nVdd vdd 0 {vdd}\n.end\n")
    text = search.path_deck(".param vdd=4.5\n", tmp_path / "cells.spice", deck)
    lines = text.splitlines()
    assert lines[0] == "edges title"
    assert ".param vdd=5" not in text and ".param vdd=4.5" in lines
    assert f".include {tmp_path / 'cells.spice'}" in lines
    deck.write_text("edges title\nVdd vdd 0 5\n.end\n")
    with pytest.raises(search.SearchError, match="0 .param vdd"):
        search.path_deck(".param vdd=4.5\n", tmp_path / "cells.spice", deck)


def test_path_edges_from_the_printed_figures():
    figures = ngspice.parse("tr_ns = 0.876\nsmp_fall_ns = 0.235\ntw_ns = 72.3\n", search.PATH_FIGURES)
    assert search.path_edges(figures) == pytest.approx((0.876e-9, 0.235e-9, 72.3e-9))
    with pytest.raises(ngspice.SimulationError, match="smp_fall_ns"):
        ngspice.parse("tr_ns = 0.876\ntw_ns = 72.3\n", search.PATH_FIGURES)
    with pytest.raises(search.SearchError, match="out of reach"):
        search.path_edges({"tr_ns": [876.0], "smp_fall_ns": [0.235], "tw_ns": [72.3]})


# WIRE LOADS
def test_wire_loads_land_inside_the_core(tmp_path):
    text = corners.with_wires((ROOT / "cells" / "core.spice").read_text())
    body = text[text.index(".subckt core"):text.index(".ends core")]
    for name in ("Csmp", "Csmpb", "Cg0", "Cg1", "Cg2", "Cg3", "Chold"):
        assert f"\n{name} " in body
    assert "\nChold " not in (ROOT / "cells" / "core.spice").read_text()
    with pytest.raises(ngspice.SimulationError, match="missing"):
        corners.with_wires(text, tmp_path / "none.spice")
    with pytest.raises(ngspice.SimulationError, match="single"):
        corners.with_wires(".subckt switch a b\n.ends switch\n")


def test_schematic_netlist_carries_the_wire_loads(tmp_path, monkeypatch):
    monkeypatch.setattr(corners, "LAYOUT", tmp_path / "core.py")
    text = corners.netlist(tmp_path).read_text()
    core = text[text.index(".subckt core"):text.index(".ends core")]
    assert "Chold hold vss" in core
    assert corners.SCHEMATIC_NOTE in corners.netlist_note()


def test_a_failed_extraction_raises(tmp_path, monkeypatch):
    layout = tmp_path / "core.py"
    layout.write_text("")
    monkeypatch.setattr(corners, "LAYOUT", layout)
    monkeypatch.setattr(corners, "_extracted", {})
    monkeypatch.setattr(corners, "_drawn", False)
    monkeypatch.setattr(corners, "DRAWING", ("false",))
    with pytest.raises(ngspice.SimulationError, match="false failed"):
        corners.netlist(tmp_path)


# SIMULATOR FAILURES
@pytest.mark.parametrize("name, status, message", [
    ("search_ngspice_missing.txt", 0, "held_after"),
    ("search_ngspice_failed.txt", 0, "held_after"),
    ("search_ngspice_garbled.txt", 0, "held_after"),
    ("search_ngspice_missing.txt", 1, "exit code 1"),
])
def test_bad_simulator_output_raises(fake_ngspice, tmp_path, name, status, message):
    fake_ngspice(name, status)
    simulator = search.Simulator(search.corners(), 1, tmp_path / "work")
    simulator.relation = (2.75, -0.39)
    try:
        with pytest.raises(ngspice.SimulationError, match=message):
            simulator.rpvs([(2.0, (3e-9, 1e-9))], [search.Case("tt", "plus", 0.8)])
    finally:
        simulator.close()


def test_command_exits_nonzero_on_bad_output(fake_ngspice, tmp_path, monkeypatch, capsys):
    # a stand-in column netlist, so that no layout is drawn or extracted here
    monkeypatch.setattr(search.netlists, "netlist", lambda folder: tmp_path / "cells.spice")
    fake_ngspice("search_ngspice_garbled.txt")
    record = tmp_path / "search.csv"
    assert search.main(["-j", "1", "--output", str(record), "--work", str(tmp_path / "work")]) != 0
    assert "search failed" in capsys.readouterr().err
    lines = record.read_text().splitlines()
    assert lines[0].startswith("# generated by thrensa/search.py")
    assert lines[-1].startswith("failed,")


def test_the_search_has_no_double_mode(capsys):
    with pytest.raises(SystemExit):
        search.main(["--double"])
    assert "--double" in capsys.readouterr().err
    assert "search_double" not in Path(search.__file__).read_text()


# SWITCH THRESHOLDS
def test_pmos_figures_are_turned_back_to_their_own_signs():
    figures = ngspice.parse((CASES / "thresholds_op_tt.txt").read_text(), thresholds.wanted())
    table = thresholds.read(figures)
    nmos, pmos = table["nmos"], table["base_pmos"]
    assert nmos["vth_v"] > 0 and nmos["vgs_v"] == pytest.approx(3.35)
    assert pmos["vth_v"] < 0 and pmos["vgs_v"] == pytest.approx(-1.65)
    assert pmos["vbs_v"] == pytest.approx(3.35)
    assert nmos["overdrive_v"] == pytest.approx(nmos["vgs_v"] - nmos["vth_v"])
    assert pmos["overdrive_v"] == pytest.approx(pmos["vth_v"] - pmos["vgs_v"])
    assert nmos["above_threshold"] == 1


def test_a_pmos_below_threshold_is_marked_so():
    figures = ngspice.parse((CASES / "thresholds_op_tt.txt").read_text(), thresholds.wanted())
    figures["base_pmos_vth"] = [1.80]
    assert thresholds.read(figures)["base_pmos"]["above_threshold"] == 0


def test_a_missing_device_vector_raises():
    text = (CASES / "thresholds_op_tt.txt").read_text()
    text = "\n".join(line for line in text.splitlines() if not line.startswith("unit_pmos_vth"))
    with pytest.raises(ngspice.SimulationError, match="unit_pmos_vth"):
        ngspice.parse(text, thresholds.wanted())


# SETTLE TIME OF THE STEP BENCH
def _settle_lines():
    text = (ROOT / "benches" / "step.sp").read_text()
    return text[text.index("meas tran rise_2us"):text.index(".endc")]


def test_settle_time_of_a_known_rc(tmp_path):
    # 100 kohm and 1 pF, a 1 ns step up at 1 us and a 300 ns ramp down at 6 us
    tau, ramp = 0.1e-6, 0.3e-6
    deck = "\n".join(["settle time of a known RC",
                      "VSTEP drive 0 pwl(0 0.8 1u 0.8 1.001u 2.8 6u 2.8 6.3u 0.8)",
                      "R1 drive line 100k", "C1 line 0 1p",
                      ".control", "save v(line)", "tran 1n 11u", _settle_lines(), ".endc", ".end"])
    figures = ngspice.run(deck, tmp_path, "settle", ("settle_time_us",))
    rise, fall = figures["settle_time_us"]
    assert rise == pytest.approx(1e6 * (0.5e-9 + tau * math.log(2.0 / 5e-3)), rel=0.01)
    lag = 2.0 / ramp * tau * (1 - math.exp(-ramp / tau))
    assert fall == pytest.approx(1e6 * (ramp + tau * math.log(lag / 5e-3)), rel=0.01)


def test_settle_time_without_the_line_fails(tmp_path):
    deck = "\n".join(["no line", "VSTEP drive 0 0.8", "R1 drive other 1k",
                      ".control", "tran 1n 11u", _settle_lines(), ".endc", ".end"])
    with pytest.raises(ngspice.SimulationError):
        ngspice.run(deck, tmp_path, "settle", ("settle_time_us",))
