import csv
import os
from pathlib import Path

import pytest

from thrensa import column, ngspice, trim, trim_bench, trim_steps

CASES = Path(__file__).parent / "cases"


def table(name):
    with open(CASES / name) as stream:
        rows = csv.DictReader(line for line in stream if not line.startswith("#"))
        return {int(row["code"]): float(row["pedestal_mv"]) * 1e-3 for row in rows}


def counted(pedestals):
    calls = []

    def measure(code):
        calls.append(code)
        return pedestals[code]

    return measure, calls


def test_linear_table_ends_below_the_zero():
    measure, calls = counted(table("trim_linear.csv"))
    code, seen = trim.find_code(measure)
    assert code == 9
    assert calls == [8, 12, 10, 9]
    assert seen[9] == pytest.approx(-0.21e-3)


def test_swapped_sign_moves_the_code_the_other_way():
    pedestals = {code: -value for code, value in table("trim_linear.csv").items()}
    code, _ = trim.find_code(counted(pedestals)[0])
    assert code == 1


def test_upper_code_kept_when_nearer_zero():
    code, seen = trim.find_code(counted(table("trim_upper_nearer.csv"))[0])
    assert code == 8
    assert set(seen) >= {7, 8}


def test_top_code_compares_with_the_one_below():
    code, seen = trim.find_code(counted(table("trim_top_end.csv"))[0])
    assert code == 14
    assert set(seen) >= {14, 15}


def test_all_positive_ends_at_zero_or_one():
    pedestals = {code: 0.5e-3 + code * 1e-3 for code in range(16)}
    assert trim.find_code(counted(pedestals)[0])[0] == 0


def test_bits_put_trim0_first():
    assert trim.bits(8) == [0, 0, 0, 1]
    assert trim.bits(5) == [1, 0, 1, 0]
    with pytest.raises(ValueError):
        trim.bits(16)


def test_test_header_moves_supply_and_temperature_only():
    header = ".include models.spice\n.option seed=7\n.temp 85\n.param vdd=4.5\n.param extra=1\n"
    moved = column.test_header(header)
    assert ".temp 27" in moved and ".param vdd=5.0" in moved
    assert ".option seed=7" in moved and ".param extra=1" in moved and "4.5" not in moved


def test_test_header_without_supply_fails():
    with pytest.raises(ngspice.SimulationError):
        column.test_header(".temp 85\n")


def test_bench_prints_millivolts(monkeypatch, tmp_path, capsys):
    header = tmp_path / "header.spice"
    header.write_text(".temp 85\n.param vdd=4.5\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    pedestals = table("trim_upper_nearer.csv")
    corner = lambda header: 1e-3 * ("vdd=4.5" in header)
    monkeypatch.setattr(column, "pedestal", lambda header, netlist, codes, folder, name: pedestals[codes[0]] - corner(header))
    monkeypatch.setattr(column, "offset", lambda header, netlist, codes, folder, name: [linear_offset(codes[1]) + corner(header)])
    trim_bench.main()
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert printed["trim_code"] == "8"
    assert printed["offset_code"] == "11"
    assert float(printed["pedestal_mv"]) == pytest.approx(-0.7)
    assert float(printed["pedestal_untrimmed_mv"]) == pytest.approx(-0.7)
    assert float(printed["offset_mv"]) == pytest.approx(2.0)
    assert float(printed["offset_untrimmed_mv"]) == pytest.approx(14.0)


# OFFSET SEARCH
def linear_offset(code, untrimmed=13e-3, step=2.4e-3):
    """Line less video at an offset code: the offset at code 16 plus one step per code."""
    return untrimmed + step * (code - trim.OFFSET_MID)


def test_offset_search_on_a_positive_offset():
    measure, calls = counted({code: linear_offset(code) for code in range(32)})
    code, seen = trim.find_code(measure, trim.OFFSET_BITS)
    assert calls == [16, 8, 12, 10, 11]
    assert code == 11
    assert seen[10] == pytest.approx(-1.4e-3)
    assert seen[11] == pytest.approx(1.0e-3)


def test_offset_search_on_a_negative_offset():
    code, seen = trim.find_code(counted({code: linear_offset(code, -13e-3) for code in range(32)})[0], trim.OFFSET_BITS)
    assert code == 21
    assert seen[21] == pytest.approx(-1.0e-3)
    assert seen[22] == pytest.approx(1.4e-3)


@pytest.mark.parametrize("below, above, chosen", [(-0.3e-3, 2.1e-3, 18), (-2.1e-3, 0.3e-3, 19)])
def test_offset_search_keeps_the_nearer_neighbour(below, above, chosen):
    offsets = {code: (below if code <= 18 else above) + 2.4e-3 * (code - (18 if code <= 18 else 19)) for code in range(32)}
    code, seen = trim.find_code(counted(offsets)[0], trim.OFFSET_BITS)
    assert code == chosen
    assert set(seen) >= {18, 19}


def test_offset_beyond_the_range_ends_at_each_end():
    high = {code: linear_offset(code, 60e-3) for code in range(32)}
    low = {code: linear_offset(code, -60e-3) for code in range(32)}
    assert trim.find_code(counted(high)[0], trim.OFFSET_BITS)[0] == 0
    code, seen = trim.find_code(counted(low)[0], trim.OFFSET_BITS)
    assert code == 31
    assert set(seen) >= {30, 31}


def test_offset_bits_put_offset0_first():
    assert trim.bits(16, trim.OFFSET_BITS) == [0, 0, 0, 0, 1]
    assert trim.bits(trim.OFFSET_TOP, trim.OFFSET_BITS) == [1] * 5
    with pytest.raises(ValueError):
        trim.bits(32, trim.OFFSET_BITS)


@pytest.mark.parametrize("case", ["offset_ngspice_missing.txt", "offset_ngspice_garbled.txt"])
def test_offset_search_fails_on_bad_simulator_output(case, tmp_path, monkeypatch):
    """A fake ngspice that prints a recorded output: the search must raise, never read it as an offset."""
    tools = tmp_path / "bin"
    tools.mkdir()
    fake = tools / "ngspice"
    fake.write_text(f"#!/bin/sh\ncat '{CASES / case}'\n")
    fake.chmod(0o755)
    monkeypatch.setenv("PATH", f"{tools}:{os.environ['PATH']}")
    with pytest.raises(ngspice.SimulationError):
        trim_bench.trim_at_test(".temp 27\n.param vdd=5.0\n", tmp_path / "cells.spice", tmp_path)


def test_offset_deck_reads_each_level_in_track():
    deck = column.offset_deck(".temp 27\n.param vdd=5.0\n", "cells.spice", (8, 16), (0.8, 1.65, 2.8))
    assert "Vtrack track_source 0 {vdd}" in deck
    assert ".param offsetbit0=0 offsetbit1=0 offsetbit2=0 offsetbit3=0 offsetbit4=1" in deck
    assert ".param trimbit0=0 trimbit1=0 trimbit2=0 trimbit3=1" in deck
    assert "offset0 offset1 offset2 offset3 offset4 ibias line0 vdd 0 column" in deck
    assert "PWL(0 0.8 1e-07 0.8 1.01e-07 1.65 1.6e-06 1.65 1.601e-06 2.8)" in deck
    for index, end in enumerate((0.1e-6, 1.6e-6, 3.1e-6)):
        assert f".meas tran line_{index} avg v(line0) from={end - 40e-9:.6g} to={end - 20e-9:.6g}" in deck
    assert ".tran 2n 3.1e-06\n" in deck


def test_pedestal_deck_turns_off_soon_after_the_start_in_track():
    deck = column.pedestal_deck(".temp 27\n.param vdd=5.0\n", "cells.spice", (8, 16))
    assert "Vtrack track_source 0 PWL(0 {vdd} 1e-07 {vdd} 1.01e-07 0)" in deck
    assert "Vvideo video_source 0 PWL(0 1.65 1.1e-07 1.65 1.11e-07 2.8)" in deck
    assert ".meas tran line_track avg v(line0) from=6e-08 to=8e-08" in deck
    assert ".meas tran line_held avg v(line0) from=1.08e-06 to=1.1e-06" in deck
    assert ".tran 5n 1.12e-06\n" in deck


def test_next_level_is_the_far_end_or_the_target():
    assert column.next_level(0.8, "far") == 2.8
    assert column.next_level(2.2, "far") == 0.8
    assert column.next_level(1.2, "target") == 1.2
    with pytest.raises(ValueError):
        column.next_level(1.2, "near")


@pytest.mark.parametrize("following, video", [
    ("far", "PWL(0 0.8 1e-07 0.8 1.01e-07 1.2 2e-07 1.2 2.01e-07 2.8)"),
    ("target", "PWL(0 0.8 1e-07 0.8 1.01e-07 1.2)"),
])
def test_write_deck_puts_the_next_level_on_the_bus(following, video):
    deck = column.write_deck(".temp 27\n.param vdd=5.0\n", "cells.spice", (4, 16), 1.2, 2.8, following)
    assert f"Vvideo video_source 0 {video}\n" in deck
    assert f"next level at {column.NEXT_LEVELS[following]}" in deck


def test_write_deck_starts_with_the_start_level_held():
    deck = column.write_deck(".temp 27\n.param vdd=5.0\n", "cells.spice", (4, 16), 1.2, 2.8)
    assert ".ic v(xdut.hold)=2.8\n.meas tran hold_start find v(xdut.hold) at=0\n" in deck
    assert "Vclk clk_source 0 PULSE(0 {vdd} 1e-07 1e-09 1e-09 9.9e-08 2.5e-06)" in deck
    assert "Vtrack track_source 0 0\n" in deck
    assert ".meas tran line_end avg v(line0) from=2.56e-06 to=2.58e-06" in deck
    assert ".tran 5n 2.58e-06\n" in deck


def fake_ngspice(tmp_path, monkeypatch, output):
    """An ngspice on PATH that prints the text given, whatever the deck."""
    tools = tmp_path / "bin"
    tools.mkdir()
    (tmp_path / "output.txt").write_text(output)
    fake = tools / "ngspice"
    fake.write_text(f"#!/bin/sh\ncat '{tmp_path / 'output.txt'}'\n")
    fake.chmod(0o755)
    monkeypatch.setenv("PATH", f"{tools}:{os.environ['PATH']}")


def test_write_reads_the_line_over_the_target(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, "hold_start = 2.8\nline_end = 1.206\n")
    rpv = column.rpv(".temp 27\n.param vdd=5.0\n", tmp_path / "cells.spice", (4, 16), 1.2, 2.8, tmp_path, "write")
    assert rpv == pytest.approx(100.5)


def test_write_whose_hold_node_starts_elsewhere_fails(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, "hold_start = 0.8\nline_end = 1.2\n")
    with pytest.raises(ngspice.SimulationError, match="starts at 0.8 V"):
        column.rpv(".temp 27\n.param vdd=5.0\n", tmp_path / "cells.spice", (4, 16), 1.2, 2.8, tmp_path, "write")


def test_write_from_a_transient_operating_point_fails(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, "Note: Transient op started\nhold_start = 2.8\nline_end = 1.2\n")
    with pytest.raises(ngspice.SimulationError, match="transient"):
        column.rpv(".temp 27\n.param vdd=5.0\n", tmp_path / "cells.spice", (4, 16), 1.2, 2.8, tmp_path, "write")


def test_trim_run_from_a_transient_operating_point_fails(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, "Note: Transient op started\nline_track = 1.65\nline_held = 1.6502\n")
    with pytest.raises(ngspice.SimulationError, match="transient"):
        column.pedestal(".temp 27\n.param vdd=5.0\n", tmp_path / "cells.spice", (8, 16), tmp_path, "trim")


# TRIM STEPS
def test_steps_follow_code_order():
    pedestals = [-3e-3 + 0.6e-3 * code + (0.2e-3 if code % 2 else 0.0) for code in range(16)]
    steps = trim_steps.steps(pedestals)
    assert len(steps) == 15
    assert steps[0] == pytest.approx(0.8e-3)
    assert steps[1] == pytest.approx(0.4e-3)


def test_steps_keep_a_falling_step_negative():
    pedestals = [0.5e-3 * code for code in range(16)]
    pedestals[8] -= 4e-3
    steps = trim_steps.steps(pedestals)
    assert steps[7] == pytest.approx(-3.5e-3)
    assert steps[8] == pytest.approx(4.5e-3)


def test_steps_need_every_code():
    with pytest.raises(ValueError):
        trim_steps.steps([0.0] * 15)
