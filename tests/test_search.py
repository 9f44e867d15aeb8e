import csv
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from thrensa import ngspice, search, thresholds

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
    lowest, highest = search.select_candidates(evaluate, cases, (1.0, 8.0), 3e-9, count=1)
    assert [case.corner for case in lowest] == ["tt", "ff_hot"]
    assert [case.corner for case in highest] == ["fs_hot"]


# BRACKETING SEARCH
def synthetic():
    model = {search.Case(row["corner"], row["direction"], float(row["video_v"])):
             (float(row["settle_pct"]), float(row["settle_tau_ns_um"]), float(row["injection_pct_per_um"]))
             for row in rows("search_synthetic_cases.csv")}

    def rpv(width, rise, case):
        settle, tau, injection = model[case]
        return 100 + settle * math.exp(-search.BUDGET.width(rise) * 1e9 * width / tau) + injection * width

    def evaluate(points, cases):
        return [{case: rpv(width, rise, case) for case in cases} for width, rise in points]

    return model, rpv, evaluate


RISES = (10e-9, 20e-9, 30e-9, 40e-9, 50e-9, 60e-9)
LOW, HIGH = 0.3, 6.0


def brute_force(rpv, cases, rise):
    widths = np.arange(LOW, HIGH, 1e-4)
    good = [width for width in widths if all(abs(rpv(width, rise, case) - 100) <= search.BAND for case in cases)]
    return min(good), max(good)


def test_lowest_case_is_a_plus_write_at_low_video():
    model, rpv, evaluate = synthetic()
    lowest, _ = search.worst(evaluate([(2.0, 10e-9)], list(model))[0], 1)
    assert lowest[0] == search.Case("ff_hot", "plus", 0.8)


def test_bracket_limits_each_side_by_the_right_cases():
    model, rpv, evaluate = synthetic()
    windows = search.bracket(evaluate, RISES, list(model), LOW, HIGH)
    for window in windows:
        minimum, maximum = brute_force(rpv, list(model), window.rise)
        assert minimum - 1e-3 <= window.minimum <= minimum + search.WIDTH_TOLERANCE
        assert maximum - search.WIDTH_TOLERANCE <= window.maximum <= maximum + 1e-3
    assert windows[0].maximum == pytest.approx(2.75, abs=search.WIDTH_TOLERANCE)
    assert [window.minimum for window in windows] == sorted(window.minimum for window in windows)


def test_choice_takes_the_longest_rise_and_sits_near_the_lower_edge():
    model, rpv, evaluate = synthetic()
    windows = search.bracket(evaluate, RISES, list(model), LOW, HIGH)
    choice = search.choose(windows, margin=1.5)
    assert choice.rise == 40e-9
    minimum, _ = brute_force(rpv, list(model), 40e-9)
    assert choice.width == pytest.approx(minimum + 0.75, abs=search.WIDTH_TOLERANCE)


def test_a_case_out_of_band_everywhere_leaves_no_window():
    model, rpv, evaluate = synthetic()

    def shifted(points, cases):
        return [{case: value + (1.0 if case.corner == "sf_hot" else 0) for case, value in table.items()}
                for table in evaluate(points, cases)]

    windows = search.bracket(shifted, RISES[:2], list(model), LOW, HIGH)
    with pytest.raises(search.SearchError, match="no t_r"):
        search.choose(windows, margin=0.1)


def test_pulse_budget():
    budget = search.Budget()
    assert budget.fall() == pytest.approx(1.7e-9 / 1.3)
    rise = 3e-9
    total = 1.3 * rise + 1.25 * budget.width(rise) + 1.3 * budget.fall()
    assert total == pytest.approx(98e-9)
    with pytest.raises(search.SearchError):
        budget.width(80e-9)


# SIMULATOR FAILURES
@pytest.fixture
def fake_ngspice(tmp_path, monkeypatch):
    folder = tmp_path / "bin"
    folder.mkdir()
    script = folder / "ngspice"
    script.write_text('#!/bin/sh\ncat "$FAKE_NGSPICE_OUTPUT"\nexit "${FAKE_NGSPICE_STATUS:-0}"\n')
    script.chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")

    def use(name, status=0):
        monkeypatch.setenv("FAKE_NGSPICE_OUTPUT", str(CASES / name))
        monkeypatch.setenv("FAKE_NGSPICE_STATUS", str(status))

    return use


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
            simulator.rpvs([(2.0, 3e-9)], [search.Case("tt", "plus", 0.8)])
    finally:
        simulator.close()


def test_command_exits_nonzero_on_bad_output(fake_ngspice, tmp_path):
    fake_ngspice("search_ngspice_garbled.txt")
    record = tmp_path / "search.csv"
    done = subprocess.run([sys.executable, "-m", "thrensa.search", "-j", "1", "--output", str(record),
                           "--work", str(tmp_path / "work")], cwd=ROOT, capture_output=True, text=True, timeout=300)
    assert done.returncode != 0
    assert "search failed" in done.stderr
    lines = record.read_text().splitlines()
    assert lines[0].startswith("# generated by thrensa/search.py")
    assert lines[-1].startswith("failed,")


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
