import csv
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
    monkeypatch.setattr(column, "pedestal", lambda header, netlist, code, folder, name: pedestals[code] - 1e-3 * ("vdd=4.5" in header))
    trim_bench.main()
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert printed["trim_code"] == "8"
    assert float(printed["pedestal_mv"]) == pytest.approx(-0.7)
    assert float(printed["pedestal_untrimmed_mv"]) == pytest.approx(-0.7)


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
