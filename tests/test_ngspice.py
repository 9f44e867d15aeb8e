import os
import subprocess
import sys

import pytest

from thrensa import ngspice


def test_parse_reads_every_printed_value():
    text = "line_end = 1.650000e+00 at=5e-06\n* a comment\nline_end = 1.64e+00\nother = -3e-3\n"
    figures = ngspice.parse(text, ("line_end",))
    assert figures["line_end"] == [1.65, 1.64]
    assert figures["other"] == [-3e-3]


@pytest.mark.parametrize("text", [
    "",
    "line_track = 1.65\n",
    "line_end = failed\n",
    "meas tran line_end avg v(line0) from=1u to=2u failed!\nline_end = 1.65\n",
    "line_end = nan\n",
    "line_end = 1.6.5\n",
])
def test_missing_failed_or_garbled_output_raises(text):
    with pytest.raises(ngspice.SimulationError):
        ngspice.parse(text, ("line_end",))


def test_missing_simulator_raises(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(ngspice.SimulationError, match="not on PATH"):
        ngspice.run("* empty\n", tmp_path, "empty", ("x",))


def test_broken_deck_raises(tmp_path):
    with pytest.raises(ngspice.SimulationError):
        ngspice.run("* broken\nX1 a b nosuchcell\n.tran 1n 10n\n", tmp_path, "broken", ("x",))


def test_bench_exits_nonzero_on_a_broken_netlist(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".temp 27\n.param vdd=5.0\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt garbled\n")
    environment = dict(os.environ, SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(netlist), SIGNOFF_DIR=str(tmp_path))
    done = subprocess.run([sys.executable, "-m", "thrensa.trim_bench"], env=environment, capture_output=True, text=True, timeout=300)
    assert done.returncode != 0
    assert "trim bench failed" in done.stderr


def test_bench_outside_signoff_exits_nonzero():
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, "-m", "thrensa.write_bench"], env=environment, capture_output=True, text=True, timeout=60)
    assert done.returncode != 0
    assert "SIGNOFF_HEADER" in done.stderr
