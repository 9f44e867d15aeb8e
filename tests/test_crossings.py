import pytest

from thrensa import column, corners, crossings, ngspice, trim_bench

LOCKED = [
    {"name": "tt", "process": "tt", "vdd": 5.0, "temp": 27},
    {"name": "ss_cold", "process": "ss", "vdd": 4.5, "temp": -20, "res": "high", "cap": "high"},
    {"name": "ff_hot", "process": "ff", "vdd": 5.5, "temp": 85, "res": "low", "cap": "low"},
]

SKEW = {"name": "smp_skew", "figure": "edges.smp_skew_ps", "min": -150.0, "max": 150.0}
MARGIN = {"name": "phase_margin", "figure": "loop.phase_margin_deg", "min": 55.0}


def test_crossings_take_the_range_ends_from_the_locked_corners():
    found = {crossing["name"]: crossing for crossing in crossings.crossings(LOCKED)}
    assert found["ss_hot"] == {"name": "ss_hot", "process": "ss", "vdd": 4.5, "temp": 85}
    assert (found["ff_cold"]["vdd"], found["ff_cold"]["temp"]) == (5.5, -20)
    assert (found["ss_cold_low_rc"]["res"], found["ss_cold_low_rc"]["cap"], found["ss_cold_low_rc"]["temp"]) == ("low", "low", -20)
    assert (found["ff_hot_high_rc"]["res"], found["ff_hot_high_rc"]["vdd"]) == ("high", 5.5)
    assert len(found) == 7


def test_every_printed_value_is_judged():
    assert crossings.judge(MARGIN, {"phase_margin_deg": [73.0, 60.0]}) == ([73.0, 60.0], "pass")
    assert crossings.judge(MARGIN, {"phase_margin_deg": [73.0, 27.5]})[1] == "miss"


def test_both_ends_of_a_window_are_held():
    assert crossings.judge(SKEW, {"smp_skew_ps": [-140.0]})[1] == "pass"
    assert crossings.judge(SKEW, {"smp_skew_ps": [-160.0]})[1] == "miss"
    assert crossings.judge(SKEW, {"smp_skew_ps": [300.0]})[1] == "miss"


def test_stretch_and_unlimited_rows():
    assert crossings.judge(dict(SKEW, stretch=True), {"smp_skew_ps": [160.0]})[1] == "stretch miss"
    assert crossings.judge({"name": "width", "figure": "edges.tw_ns"}, {"tw_ns": [71.7]})[1] == "reported"


def test_missing_figure_fails():
    with pytest.raises(ngspice.SimulationError):
        crossings.judge(SKEW, {"smp_fall_ns": [0.3]})


def test_rows_held_to_corners_or_samples_are_left_out():
    rows = [SKEW, dict(SKEW, name="high_cap", corners=["ss_cold"], at={"vdd": 5.5}), dict(SKEW, name="spread", samples=20), MARGIN]
    assert [row["name"] for row in crossings.rows_for("edges", rows)] == ["smp_skew"]


def test_a_row_at_every_corner_with_at_fails():
    with pytest.raises(ValueError):
        crossings.rows_for("edges", [dict(SKEW, at={"temp": 85})])


def test_deck_takes_the_crossing_supply_and_cells():
    deck = "buffer step\n.param vdd=5\nVDD vdd 0 {vdd}\n.end\n"
    text = crossings.deck_at(deck, ".temp 85\n.param vdd=4.5\n", "/tmp/cells.spice")
    lines = text.splitlines()
    assert lines[0] == "buffer step"
    assert ".param vdd=5" not in lines
    assert lines[1:4] == [".temp 85", ".param vdd=4.5", ".include /tmp/cells.spice"]


def test_deck_without_its_own_supply_fails():
    with pytest.raises(ngspice.SimulationError):
        crossings.deck_at("title\nVDD vdd 0 5\n.end\n", ".param vdd=4.5\n", "cells.spice")


def test_trim_figures_in_millivolts(monkeypatch):
    monkeypatch.setattr(trim_bench, "trim_at_test", lambda header, netlist, folder: trim_bench.Trimmed(9, 14))
    pedestals = {(9, 14): -0.4e-3, (8, 14): 1.1e-3}
    offsets = {(9, 14): 0.7e-3, (9, 16): -21.5e-3}
    monkeypatch.setattr(column, "pedestal", lambda header, netlist, codes, folder, name: pedestals[codes])
    monkeypatch.setattr(column, "offset", lambda header, netlist, codes, folder, name: [offsets[codes]])
    figures = crossings.trim_figures("", "", "")
    assert figures == {"trim_code": [9], "offset_code": [14], "pedestal_mv": [pytest.approx(-0.4)],
                       "pedestal_untrimmed_mv": [pytest.approx(1.1)], "offset_mv": [pytest.approx(0.7)],
                       "offset_untrimmed_mv": [pytest.approx(-21.5)]}


def test_configuration_joins_the_included_rows(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text('[[spec]]\nname = "smp_skew"\nfigure = "edges.smp_skew_ps"\nmin = -150.0\nmax = 150.0\n')
    config = tmp_path / "config.toml"
    config.write_text(f'include = "{limits}"\n[[bench]]\nname = "edges"\ndeck = "benches/edges.sp"\n'
                      '[[spec]]\nname = "pulse_width"\nfigure = "edges.tw_ns"\nstretch = true\n')
    benches, rows = crossings.configuration(config)
    assert list(benches) == ["edges"]
    assert [(row["name"], row.get("min")) for row in rows] == [("smp_skew", -150.0), ("pulse_width", None)]


def test_every_bench_has_rows_in_the_project_configuration():
    benches, rows = crossings.configuration()
    for bench in crossings.BENCHES:
        assert bench in benches
        assert crossings.rows_for(bench, rows)


def test_double_mode_rows_hold_both_ends_of_the_pulse():
    _, rows = crossings.configuration()
    found = {row["name"]: row for row in crossings.rows_for("edges_double", rows)}
    assert (found["double_fall_mid"]["min"], found["double_fall_end"]["max"]) == (130.0, 196.0)
    assert crossings.judge(found["double_fall_mid"], {"smp_fall_mid_ns": [136.2]})[1] == "pass"
    assert crossings.judge(found["double_fall_mid"], {"smp_fall_mid_ns": [129.9]})[1] == "miss"
    assert crossings.judge(found["double_fall_end"], {"smp_fall_end_ns": [196.3]})[1] == "miss"


def test_double_mode_deck_takes_the_crossing_supply():
    deck = (corners.ROOT / "benches" / "edges_double.sp").read_text()
    text = crossings.deck_at(deck, ".temp -20\n.param vdd=5.5\n", "/tmp/cells.spice")
    assert ".param vdd=5\n" not in text and ".param vdd=5.5\n.include /tmp/cells.spice\n" in text
    assert "Rdouble double vdd" in text
