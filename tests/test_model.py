import copy
import math
import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

from thrensa import blocks, column, model, ngspice
from thrensa.column import far_end, next_level

CASES = Path(__file__).parent / "cases"
TOLERANCE = 1e-3  # percent of RPV
SOURCE = 1000.0   # ohm
INTERVAL = 100e-9  # s

IDEAL = {
    "c_hold": 1.05e-12, "smp_delay": 3e-9, "smp_width": 72e-9, "feedthrough": 0.0,
    "slew_rise": 4e6, "slew_fall": 4e6, "tau_line": 1.5e-7,
    "ron": [(0.8, 1800.0), (1.65, 1300.0), (2.8, 4200.0)],
    "pedestal": {4: [(0.8, 0.0), (2.8, 0.0)]},
    "step": [(-2.0, 0.0, 0.0), (2.0, 0.0, 0.0)],
    "offset": [(0.8, 0.0), (2.8, 0.0)],
}
KICK_STEPS = [(-2.0, 0.0, -1e-3), (-0.1, 0.0, -1e-3), (0.0, 0.0, 0.0), (0.1, 0.0, 3e-3), (2.0, 0.0, 3e-3)]
EXAMPLE = {
    "c_hold": 1.05e-12, "smp_delay": 3e-9, "smp_width": 72e-9, "feedthrough": 1.4e-3,
    "slew_rise": 4e6, "slew_fall": 3e6, "tau_line": 1.5e-7,
    "ron": [(0.8, 1800.0), (1.65, 1300.0), (2.8, 4200.0)],
    "pedestal": {4: [(0.8, -0.4e-3), (1.65, 0.1e-3), (2.8, 0.6e-3)], 5: [(0.8, -0.2e-3), (2.8, 0.9e-3)]},
    "step": [(-2.0, 0.1e-3, -1.0e-3), (0.0, 0.15e-3, 0.0), (2.0, 0.2e-3, 1.2e-3)],
    "offset": [(0.8, 2.0e-3), (2.8, -1.0e-3)],
}


@pytest.fixture(scope="module")
def vvp(tmp_path_factory):
    return model.compile(tmp_path_factory.mktemp("model"))


def write(folder, params, name="params.txt"):
    path = Path(folder) / name
    model.write_params(path, params, "test parameters")
    return path


def with_changes(**changes):
    params = copy.deepcopy(IDEAL)
    params.update(changes)
    return params


def reference(params, start, target, code, following="far"):
    """RPV from the model's equations for a settled two-line write, hold starting at 0 V."""
    def curve(rows, column=1):
        rows = sorted(rows)
        return lambda x: float(np.interp(x, [row[0] for row in rows], [row[column] for row in rows]))

    pedestal = curve(params["pedestal"][code])
    turnoff, kick = curve(params["step"], 1), curve(params["step"], 2)
    offset = curve(params["offset"])
    feedthrough = params["feedthrough"]

    hold = 0.0
    previous = start
    for level, after in ((start, far_end(start)), (target, next_level(target, following))):
        hold += feedthrough * (level - previous)
        step = level - hold
        hold = level + pedestal(level) + turnoff(step) + kick(step)
        hold += feedthrough * (after - level)
        previous = after
    return 100 * (hold + offset(hold)) / target


def agrees(value, expected):
    return abs(value - expected) < TOLERANCE


def double_reference(params, previous, neighbour, target):
    """RPV of a double-mode write with no turn-off terms and a constant on-resistance, hold starting at a.

    The hold settles alone toward the target until the neighbour's switch closes, then the two
    holds settle as their mean and their half difference until the hold's switch opens.
    """
    c_hold, ron = params["c_hold"], params["ron"][0][1]
    delay, width = params["double_smp_delay"], params["double_smp_width"]
    error = (previous - target) * math.exp(-delay / ((SOURCE + ron) * c_hold))
    common = (error + neighbour - target) / 2
    difference = (error - neighbour + target) / 2
    overlap = width - INTERVAL
    error = (common * math.exp(-overlap / ((2 * SOURCE + ron) * c_hold))
             + difference * math.exp(-overlap / (ron * c_hold)))
    return 100 * (target + error) / target


# KNOWN ANSWERS
@pytest.mark.parametrize("start", [0.8, 2.8])
@pytest.mark.parametrize("target", [0.8, 1.65, 2.8])
def test_ideal_column_writes_exactly(vvp, tmp_path, start, target):
    assert agrees(model.rpv(vvp, write(tmp_path, IDEAL), start, target, 4), 100.0)


@pytest.mark.parametrize("target", [0.8, 1.65, 2.8])
def test_pedestal_shifts_rpv_by_its_share_of_video(vvp, tmp_path, target):
    params = with_changes(pedestal={4: [(0.8, 5e-3), (1.65, 5e-3), (2.8, 5e-3)]})
    for start in (0.8, 2.8):
        assert agrees(model.rpv(vvp, write(tmp_path, params), start, target, 4), 100 + 0.5 / target)


def test_kick_follows_the_direction_of_the_step(vvp, tmp_path):
    params = with_changes(step=KICK_STEPS)
    mirrored = with_changes(step=[(-step, turnoff, kick) for step, turnoff, kick in KICK_STEPS])
    for start, target in ((0.8, 2.2), (2.8, 1.2)):
        expected = reference(params, start, target, 4)
        assert abs(expected - 100) > 0.05
        assert agrees(model.rpv(vvp, write(tmp_path, params), start, target, 4), expected)
        assert not agrees(model.rpv(vvp, write(tmp_path, mirrored, "mirrored.txt"), start, target, 4), expected)


def test_feedthrough_of_the_next_pixel(vvp, tmp_path):
    path = write(tmp_path, with_changes(feedthrough=1.4e-3))
    # 1.2 V is followed by 2.8 V, 2.2 V by 0.8 V
    assert agrees(model.rpv(vvp, path, 0.8, 1.2, 4), 100 * (1.2 + 1.4e-3 * 1.6) / 1.2)
    assert agrees(model.rpv(vvp, path, 2.8, 2.2, 4), 100 * (2.2 - 1.4e-3 * 1.4) / 2.2)


def test_next_level_at_the_target_leaves_no_feedthrough(vvp, tmp_path):
    path = write(tmp_path, with_changes(feedthrough=1.4e-3))
    assert agrees(model.rpv(vvp, path, 0.8, 1.2, 4, "target"), 100.0)
    assert agrees(model.rpv(vvp, path, 2.8, 2.2, 4, "target"), 100.0)
    # the far end moves the two writes in opposite directions
    assert model.rpv(vvp, path, 0.8, 1.2, 4, "far") > 100.15
    assert model.rpv(vvp, path, 2.8, 2.2, 4, "far") < 99.95


def test_both_next_levels_match_the_equations(vvp, tmp_path):
    written = write(tmp_path, EXAMPLE)
    for following in ("far", "target"):
        for start, target in ((0.8, 2.2), (2.8, 0.8), (2.8, 1.65)):
            expected = reference(EXAMPLE, start, target, 4, following)
            assert agrees(model.rpv(vvp, written, start, target, 4, following), expected)
    assert not agrees(reference(EXAMPLE, 2.8, 0.8, 4, "far"), reference(EXAMPLE, 2.8, 0.8, 4, "target"))


def test_short_sample_settles_with_the_source_and_switch_resistance(vvp, tmp_path):
    path = write(tmp_path, with_changes(smp_width=12e-9, ron=[(0.8, 5000.0), (2.8, 5000.0)]))
    left = np.exp(-12e-9 / ((1000 + 5000) * 1.05e-12))
    first = 0.8 * (1 - left)
    assert agrees(model.rpv(vvp, path, 0.8, 2.2, 4), 100 * (2.2 - (2.2 - first) * left) / 2.2)


def test_slew_limits_the_line(vvp, tmp_path):
    path = write(tmp_path, with_changes(slew_rise=1e6))
    before = model.run(vvp, path, 0.8, 2.8, 2.8, 1.0, 4, probe=2.7e-6)["probe_v"][-1]
    after = model.run(vvp, path, 0.8, 2.8, 2.8, 1.0, 4, probe=3.7e-6)["probe_v"][-1]
    assert abs(before - 0.8) < 1e-4
    assert 0.9 < after - before <= 1.0


def test_hand_written_file_matches_the_equations(vvp, tmp_path):
    written = write(tmp_path, EXAMPLE)
    for start, target, code in ((0.8, 2.2, 4), (2.8, 1.2, 4), (0.8, 1.65, 5)):
        expected = reference(EXAMPLE, start, target, code)
        assert agrees(model.rpv(vvp, CASES / "model_example.txt", start, target, code), expected)
        assert agrees(model.rpv(vvp, written, start, target, code), expected)


# DOUBLE MODE
DOUBLE = with_changes(double_smp_delay=3e-9, double_smp_width=160e-9)
SHORT = with_changes(double_smp_delay=3e-9, double_smp_width=110e-9, ron=[(0.8, 2000.0), (2.8, 2000.0)])


@pytest.mark.parametrize("target", [0.8, 1.65, 2.8])
def test_double_mode_with_every_level_at_the_target_writes_exactly(vvp, tmp_path, target):
    assert agrees(model.rpv(vvp, write(tmp_path, DOUBLE), target, target, 4, double=(target, target)), 100.0)


def test_short_double_window_leaves_the_shared_residual(vvp, tmp_path):
    path = write(tmp_path, SHORT)
    # a and b below the target leave a residual that decays with (2 kohm + R_on) C = 4.2 ns over the 10 ns overlap
    value = model.rpv(vvp, path, 0.8, 2.2, 4, double=(0.8, 0.8))
    assert agrees(value, double_reference(SHORT, 0.8, 0.8, 2.2))
    assert -5.0 < value - 100 < -3.0
    value = model.rpv(vvp, path, 2.8, 1.2, 4, double=(2.8, 2.8))
    assert agrees(value, double_reference(SHORT, 2.8, 2.8, 1.2))
    assert 5.0 < value - 100 < 15.0


def test_neighbour_pulls_toward_its_own_level(vvp, tmp_path):
    path = write(tmp_path, SHORT)
    above = model.rpv(vvp, path, 1.65, 1.65, 4, double=(1.65, 2.8))
    below = model.rpv(vvp, path, 1.65, 1.65, 4, double=(1.65, 0.8))
    assert agrees(above, double_reference(SHORT, 1.65, 2.8, 1.65))
    assert agrees(below, double_reference(SHORT, 1.65, 0.8, 1.65))
    assert above > 101.0 and below < 99.0
    # from a level below the target, a neighbour above it pulls the other way
    alone = model.rpv(vvp, path, 0.8, 1.8, 4, double=(0.8, 1.8))
    opposed = model.rpv(vvp, path, 0.8, 1.8, 4, double=(0.8, 2.2))
    assert agrees(opposed, double_reference(SHORT, 0.8, 2.2, 1.8))
    assert alone < 99.0 < opposed


def test_double_mode_keeps_the_turn_off_terms(vvp, tmp_path):
    params = copy.deepcopy(EXAMPLE)
    params.update(double_smp_delay=3e-9, double_smp_width=160e-9)
    path = write(tmp_path, params)
    for start, target in ((0.8, 2.2), (2.8, 1.2)):
        assert agrees(model.rpv(vvp, path, start, target, 4, double=(start, start)), reference(params, start, target, 4))


def test_double_mode_pulse_outlasts_the_strobe(vvp, tmp_path):
    """SMP falls one delay after the one-interval strobe, here 190 ns after its rise.

    The bus holds a while the strobe is high and the target only from its fall, so a pulse that
    ended with the strobe would leave the hold at a.
    """
    params = with_changes(double_smp_delay=3e-9, double_smp_width=187e-9)
    value = model.rpv(vvp, write(tmp_path, params), 0.8, 2.2, 4, double=(0.8, 0.8))
    assert agrees(value, double_reference(params, 0.8, 0.8, 2.2))
    assert agrees(value, 100.0)


def test_single_mode_ignores_the_double_mode_pulse(vvp, tmp_path):
    single = model.rpv(vvp, write(tmp_path, EXAMPLE), 0.8, 2.2, 4)
    params = copy.deepcopy(EXAMPLE)
    params.update(double_smp_delay=9e-9, double_smp_width=20e-9)
    assert model.rpv(vvp, write(tmp_path, params, "double.txt"), 0.8, 2.2, 4) == single


# BROKEN INPUTS
def test_missing_parameter_file_raises(vvp, tmp_path):
    with pytest.raises(ngspice.SimulationError, match="cannot open"):
        model.rpv(vvp, tmp_path / "absent.txt", 0.8, 1.65, 4)


@pytest.mark.parametrize("old, new, message", [
    ("tau_line", "tau_lines", "unknown keyword"),
    ("c_hold 1.05e-12", "c_hold 1.05e-1x2", "not a number"),
    ("ron 0.8 1800.0", "ron 0.8", "takes 3 fields"),
    ("pedestal 4 0.8", "pedestal 4.5 0.8", "not a trim code"),
    ("slew_fall 4000000.0", "", "no slew_fall"),
])
def test_garbled_file_raises(vvp, tmp_path, old, new, message):
    path = write(tmp_path, IDEAL)
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(ngspice.SimulationError, match=message):
        model.rpv(vvp, path, 0.8, 1.65, 4)


@pytest.mark.parametrize("table", ["ron", "pedestal", "step", "offset"])
def test_missing_table_raises(vvp, tmp_path, table):
    params = copy.deepcopy(IDEAL)
    del params[table]
    with pytest.raises(ngspice.SimulationError, match=f"no {table} rows"):
        model.rpv(vvp, write(tmp_path, params), 0.8, 1.65, 4)


def test_code_without_pedestal_rows_raises(vvp, tmp_path):
    with pytest.raises(ngspice.SimulationError, match="trim code 5"):
        model.rpv(vvp, write(tmp_path, IDEAL), 0.8, 1.65, 5)


def test_vvp_exits_nonzero_on_fatal(vvp, tmp_path):
    path = write(tmp_path, IDEAL)
    sweep = ["+low=1.65", "+high=1.65", "+spacing=1", "+next=far"]
    for arguments in ([f"+params={tmp_path / 'absent.txt'}", "+start=0.8", *sweep, "+code=4"],
                      [f"+params={path}", *sweep, "+code=4"],
                      [f"+params={path}", "+start=0.8", "+low=1.6x", "+high=1.65", "+spacing=1", "+next=far", "+code=4"],
                      [f"+params={path}", "+start=0.8", "+low=1.65", "+high=0.8", "+spacing=1", "+next=far", "+code=4"]):
        done = subprocess.run(["vvp", "-n", str(vvp), *arguments], capture_output=True, text=True, timeout=60)
        assert done.returncode != 0
        assert "rpv_pct" not in done.stdout


def test_next_level_must_be_named(vvp, tmp_path):
    path = write(tmp_path, IDEAL)
    base = [f"+params={path}", "+start=0.8", "+low=1.65", "+high=1.65", "+spacing=1", "+code=4"]
    for extra in ([], ["+next=near"]):
        done = subprocess.run(["vvp", "-n", str(vvp), *base, *extra], capture_output=True, text=True, timeout=60)
        assert done.returncode != 0
        assert "rpv_pct" not in done.stdout
    with pytest.raises(ValueError, match="next level"):
        model.rpv(vvp, path, 0.8, 1.65, 4, "near")


def test_double_mode_needs_its_pulse(vvp, tmp_path):
    with pytest.raises(ngspice.SimulationError, match="no double_smp_delay or double_smp_width"):
        model.rpv(vvp, write(tmp_path, IDEAL), 0.8, 1.65, 4, double=(0.8, 0.8))
    params = copy.deepcopy(DOUBLE)
    del params["double_smp_width"]
    with pytest.raises(ngspice.SimulationError, match="go together"):
        model.rpv(vvp, write(tmp_path, params), 0.8, 1.65, 4)


@pytest.mark.parametrize("levels", [(0.8,), (0.8, 2.8, 1.65), "0.8,2.8", (0.8, "high"), (0.8, math.nan), 0.8])
def test_garbled_double_levels_are_refused(vvp, tmp_path, levels):
    with pytest.raises(ValueError, match="double must be"):
        model.rpv(vvp, write(tmp_path, DOUBLE), 0.8, 1.65, 4, double=levels)


def test_misspelt_double_argument_is_refused(vvp, tmp_path):
    with pytest.raises(TypeError):
        model.rpv(vvp, write(tmp_path, DOUBLE), 0.8, 1.65, 4, doubled=(0.8, 0.8))


@pytest.mark.parametrize("argument", ["+double=0.8", "+double=0.8,", "+double=0.8,2.8x", "+double=high,low", "+double="])
def test_vvp_refuses_garbled_double_levels(vvp, tmp_path, argument):
    base = [f"+params={write(tmp_path, DOUBLE)}", "+start=0.8", "+low=1.65", "+high=1.65", "+spacing=1", "+code=4", "+next=far"]
    done = subprocess.run(["vvp", "-n", str(vvp), *base, argument], capture_output=True, text=True, timeout=60)
    assert done.returncode != 0
    assert "rpv_pct" not in done.stdout


def test_unknown_parameter_name_is_refused(tmp_path):
    with pytest.raises(ValueError):
        model.write_params(tmp_path / "params.txt", {"gain": 2.0}, "test")


def test_missing_compiler_raises(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(ngspice.SimulationError, match="not on PATH"):
        model.compile(tmp_path / "build")


# SWEEPS
def test_sweep_matches_single_writes(vvp, tmp_path):
    path = write(tmp_path, EXAMPLE)
    for start in (0.8, 2.8):
        points = model.sweep(vvp, path, start, 0.8, 2.8, 1.0, 4)
        assert [video for video, _ in points] == [0.8, 1.8, 2.8]
        for video, value in points:
            assert abs(value - model.rpv(vvp, path, start, video, 4)) < 0.01


def test_sweep_without_pedestal_rows_raises(vvp, tmp_path):
    with pytest.raises(ngspice.SimulationError):
        model.sweep(vvp, write(tmp_path, EXAMPLE), 0.8, 0.8, 2.8, 1.0, 9)


# HOLD RUNS THAT GIVE THE MODEL ITS PULSE
def hold_stimulus(double):
    """(strobe rise, strobe width, video PWL points) of a hold run."""
    deck = blocks.hold_deck(".temp 27\n.param vdd=5.0\n", "cells.spice", (8, 16), 0.8, 2.2, double=double)
    clk = re.search(r"(?m)^Vclk clk_source 0 PULSE\(0 \{vdd\} (\S+) (\S+) (\S+) (\S+) ", deck)
    video = re.search(r"(?m)^Vvideo video_source 0 PWL\(([^)]*)\)", deck)
    numbers = [float(word) for word in video[1].split()]
    return float(clk[1]), float(clk[2]) + float(clk[4]), list(zip(numbers[::2], numbers[1::2]))


@pytest.mark.parametrize("double, intervals", [(False, 1), (True, 2)])
def test_hold_run_strobe_is_one_interval_and_video_leaves_at_the_end_of_the_own_interval(double, intervals):
    rise, width, video = hold_stimulus(double)
    assert width == pytest.approx(INTERVAL)
    # the target until the end of the column's own interval, then the far end
    held = [time for time, level in video if level == 2.2]
    assert max(held) - rise == pytest.approx(intervals * INTERVAL)
    assert video[-1] == (pytest.approx(rise + intervals * INTERVAL + column.EDGE), far_end(2.2))


def test_hold_run_times_smp_from_the_strobe_rise():
    deck = blocks.hold_deck(".temp 27\n.param vdd=5.0\n", "cells.spice", (8, 16), 0.8, 2.2, double=True)
    assert f"let smp_delay = smp_rise - {blocks.STROBE + column.EDGE / 2:.6g}" in deck
    assert "let smp_width = smp_fall - smp_rise" in deck
