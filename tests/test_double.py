import os
import re
from pathlib import Path

import pytest

from thrensa import column, double, double_bench, ngspice

HEADER = ".temp 27\n.param vdd=5.0\n"
BENCHES = Path(__file__).resolve().parent.parent / "benches"
SCALE = {"m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12}


def seconds(text):
    """A time in a plain deck, with or without its scale factor."""
    if text[-1].lower() in SCALE:
        return float(text[:-1]) * SCALE[text[-1].lower()]
    return float(text)


def fake_ngspice(tmp_path, monkeypatch, output):
    """An ngspice on PATH that prints the text given, whatever the deck."""
    tools = tmp_path / "tools"
    tools.mkdir(parents=True)
    (tmp_path / "output.txt").write_text(output)
    fake = tools / "ngspice"
    fake.write_text(f"#!/bin/sh\ncat '{tmp_path / 'output.txt'}'\n")
    fake.chmod(0o755)
    monkeypatch.setenv("PATH", f"{tools}:{os.environ['PATH']}")


def starts(left, middle, right):
    return f"hold_start_left = {left}\nhold_start_middle = {middle}\nhold_start_right = {right}\n"


def pulses(deck):
    """(delay, high time) of each column's strobe, by column."""
    found = {}
    for name in double.COLUMNS:
        match = re.search(rf"^Vclk_{name} \S+ 0 PULSE\(0 {{vdd}} (\S+) (\S+) (\S+) (\S+) ", deck, re.M)
        found[name] = (float(match[1]), float(match[4]) + float(match[2]))
    return found


# CASES

def test_cases_put_the_neighbour_at_the_far_end():
    assert double.levels("shared", 0.8) == (2.8, 2.8)
    assert double.levels("shared", 1.65) == (2.8, 2.8)
    assert double.levels("shared", 2.2) == (0.8, 0.8)
    assert double.levels("own", 1.2) == (1.2, 2.8)
    assert double.levels("own", 2.8) == (2.8, 0.8)


def test_unknown_case_fails():
    with pytest.raises(ValueError):
        double.levels("sideways", 1.65)


def test_bench_points_cover_every_case_level_and_next_level_once():
    assert len(double_bench.POINTS) == len(set(double_bench.POINTS)) == 2 * 5 * 2


# DECK

def test_strobes_are_an_interval_apart_and_one_wide():
    found = pulses(double.deck(HEADER, "cells.spice", (7, 15), 1.65, 2.8, 0.8))
    assert found["middle"][0] - found["left"][0] == pytest.approx(column.INTERVAL)
    assert found["right"][0] - found["middle"][0] == pytest.approx(column.INTERVAL)
    for _, width in found.values():
        assert width == pytest.approx(column.INTERVAL)


def test_middle_strobe_comes_one_interval_before_its_own_interval():
    """The bus takes the target one interval after the middle strobe and holds it for one interval."""
    found = pulses(double.deck(HEADER, "cells.spice", (7, 15), 1.65, 2.8, 0.8))
    steps = double.bus(2.8, 1.65, "far")
    assert steps[1][0] - found["middle"][0] == pytest.approx(column.INTERVAL)
    assert steps[2][0] - steps[1][0] == pytest.approx(column.INTERVAL)


@pytest.mark.parametrize("name", ["edges_double.sp", "power_double.sp"])
def test_plain_double_decks_strobe_one_interval_wide(name):
    deck = (BENCHES / name).read_text()
    assert re.search(r"(?mi)^Rdouble\s+double\s+vdd\b|^Rdouble\s+vdd\s+double\b", deck)
    match = re.search(r"(?mi)^Vclk\s+\S+\s+0\s+pulse\(0\s+\{vdd\}\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\)", deck)
    assert match, f"{name} has no strobe pulse"
    assert seconds(match[2]) + seconds(match[4]) == pytest.approx(column.INTERVAL)


def test_bus_holds_the_previous_level_then_the_target_then_the_next_one():
    steps = double.bus(2.8, 2.2, "far")
    assert steps == [(0, 2.8), (double.MIDDLE + column.INTERVAL, 2.2), (double.MIDDLE + 2 * column.INTERVAL, 0.8)]
    assert double.bus(2.8, 2.2, "target") == steps[:2]


def test_each_hold_starts_at_its_previous_level():
    deck = double.deck(HEADER, "cells.spice", (7, 15), 1.2, 0.8, 2.8)
    assert ".ic v(xleft.hold)=0.8" in deck
    assert ".ic v(xmiddle.hold)=0.8" in deck
    assert ".ic v(xright.hold)=2.8" in deck
    assert deck.count("double_source 0 {vdd}") == 1


def test_middle_line_is_read_at_the_end_of_its_line():
    deck = double.deck(HEADER, "cells.spice", (7, 15), 1.2, 0.8, 2.8)
    read = double.MIDDLE + column.LINE - 2 * column.WINDOW
    assert f".meas tran line_end avg v(line_middle0) from={read:.6g} to={read + column.WINDOW:.6g}" in deck
    assert "line_track" not in deck


# FIGURES

def test_rpv_reads_the_middle_line_over_the_target(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, starts(2.8, 2.8, 2.8) + "line_end = 1.6467\n")
    assert double.rpv(HEADER, "cells.spice", (7, 15), 1.65, 2.8, 2.8, tmp_path) == pytest.approx(99.8, abs=1e-9)


def test_pedestal_is_the_line_after_less_the_line_in_track(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, starts(1.65, 1.65, 1.65) + "line_end = 1.6512\nline_track = 1.6500\n")
    assert double.pedestal(HEADER, "cells.spice", (7, 15), tmp_path) == pytest.approx(1.2e-3, abs=1e-12)
    fake_ngspice(tmp_path / "other", monkeypatch, starts(1.65, 1.65, 1.65) + "line_end = 1.6500\nline_track = 1.6512\n")
    assert double.pedestal(HEADER, "cells.spice", (7, 15), tmp_path / "other") == pytest.approx(-1.2e-3, abs=1e-12)


def test_neighbour_starting_elsewhere_fails(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, starts(0.8, 0.8, 0.8) + "line_end = 1.2\n")
    with pytest.raises(ngspice.SimulationError, match="right hold node"):
        double.rpv(HEADER, "cells.spice", (7, 15), 1.2, 0.8, 2.8, tmp_path)


@pytest.mark.parametrize("output", ["", starts(0.8, 0.8, 2.8) + "line_end = failed\n",
                                    starts(0.8, 0.8, 2.8) + "line_end = nan\n",
                                    "Transient op started\n" + starts(0.8, 0.8, 2.8) + "line_end = 1.2\n"])
def test_missing_garbled_or_unsettled_output_fails(output, tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, output)
    with pytest.raises(ngspice.SimulationError):
        double.rpv(HEADER, "cells.spice", (7, 15), 1.2, 0.8, 2.8, tmp_path)


def test_read_windows_hold_two_steps():
    # a 20 ns read window needs two time steps or ngspice finds no point inside it
    for step in (double.STEP, column.STEP):
        assert step.endswith("n")
        assert float(step[:-1]) * 1e-9 <= column.WINDOW / 2
