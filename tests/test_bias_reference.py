import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from thrensa import blocks, buffer_codes, column, double, ngspice, span_bench

ROOT = Path(__file__).resolve().parent.parent
HEADER = ".temp 27\n.param vdd=5.0\n"
DEVICES = {"xmx": buffer_codes.NMOS.format("xmx"), "aux": buffer_codes.PMOS.format("xab0a")}
# A current source from vdd into a bias reference pin: name, pin and value.
SOURCE = re.compile(r"(?mi)^(I\w*)\s+vdd\s+(ibias\w*)\s+(.+?)\s*$")
GARBLED = ["nine", "", " ", "9x", "9 u", "u9", "9u9", "-9u", "0", "0u", "10u ibias", "{ibias}"]


# THE LEVEL

def test_unset_gives_ten_microamperes(monkeypatch):
    monkeypatch.delenv("SIGNOFF_IBIAS", raising=False)
    assert column.bias_reference() == "10u"
    assert column.bias_parameter() == ".param ibias=10u"


@pytest.mark.parametrize("level", ["9u", "11u", "9e-6", "1.1e-5", "9.5U", "9uA"])
def test_a_level_from_signoff_is_passed_on(monkeypatch, level):
    monkeypatch.setenv("SIGNOFF_IBIAS", level)
    assert column.bias_reference() == level
    assert column.bias_parameter() == f".param ibias={level}"


@pytest.mark.parametrize("level", GARBLED)
def test_a_garbled_level_fails(monkeypatch, level):
    monkeypatch.setenv("SIGNOFF_IBIAS", level)
    with pytest.raises(ngspice.SimulationError, match="SIGNOFF_IBIAS"):
        column.bias_reference()


# GENERATED DECKS

def decks():
    """Every deck that the Python benches write, by name."""
    return {
        "write": column.write_deck(HEADER, "cells.spice", (8, 16), 1.2, 2.8),
        "pedestal": column.pedestal_deck(HEADER, "cells.spice", (8, 16)),
        "offset": column.offset_deck(HEADER, "cells.spice", (8, 16), (0.8, 1.65)),
        "double": double.deck(HEADER, "cells.spice", (8, 16), 1.65, 2.8, 2.8),
        "double_pedestal": double.deck(HEADER, "cells.spice", (8, 16), 1.65, 1.65, 1.65, track_read=True),
        "hold": blocks.hold_deck(HEADER, "cells.spice", (8, 16), 0.8, 2.2),
        "hold_double": blocks.hold_deck(HEADER, "cells.spice", (8, 16), 0.8, 2.2, double=True),
        "core": blocks._core_deck("core", HEADER, "cells.spice", (8, 16), True, [".op"]),
        "buffer": blocks._buffer_deck("buffer", HEADER, "cells.spice", 16, "1.65", [".op"]),
        "buffer_codes": buffer_codes.deck(HEADER, "cells.spice", 16, devices=DEVICES),
        "span": span_bench.deck(HEADER, "cells.spice"),
    }


def bias_sources(deck):
    return SOURCE.findall(deck)


@pytest.mark.parametrize("level", ["9u", "11u"])
def test_every_generated_deck_shows_its_level_once_and_feeds_every_pin_from_it(monkeypatch, level):
    monkeypatch.setenv("SIGNOFF_IBIAS", level)
    for name, deck in decks().items():
        assert re.findall(r"(?mi)^\.param\s+ibias\s*=\s*(\S+)\s*$", deck) == [level], name
        sources = bias_sources(deck)
        assert sources, name
        for source, pin, value in sources:
            assert "{ibias}" in value, f"{name}: {source} {value}"
        assert "10u" not in " ".join(value for _, _, value in sources), name


def test_three_columns_each_take_the_level(monkeypatch):
    monkeypatch.setenv("SIGNOFF_IBIAS", "9u")
    deck = double.deck(HEADER, "cells.spice", (8, 16), 1.65, 2.8, 2.8)
    assert sorted(pin for _, pin, _ in bias_sources(deck)) == [f"ibias_{name}" for name in sorted(double.COLUMNS)]


def test_generated_decks_default_to_ten_microamperes(monkeypatch):
    monkeypatch.delenv("SIGNOFF_IBIAS", raising=False)
    for name, deck in decks().items():
        assert ".param ibias=10u\n" in deck, name


def test_a_garbled_level_writes_no_deck(monkeypatch):
    monkeypatch.setenv("SIGNOFF_IBIAS", "nine")
    makers = [
        lambda: column.write_deck(HEADER, "cells.spice", (8, 16), 1.2, 2.8),
        lambda: column.pedestal_deck(HEADER, "cells.spice", (8, 16)),
        lambda: double.deck(HEADER, "cells.spice", (8, 16), 1.65, 2.8, 2.8),
        lambda: blocks.hold_deck(HEADER, "cells.spice", (8, 16), 0.8, 2.2, double=True),
        lambda: blocks._buffer_deck("buffer", HEADER, "cells.spice", 16, "1.65", [".op"]),
        lambda: buffer_codes.deck(HEADER, "cells.spice", 16, devices=DEVICES),
        lambda: span_bench.deck(HEADER, "cells.spice"),
    ]
    for make in makers:
        with pytest.raises(ngspice.SimulationError, match="SIGNOFF_IBIAS"):
            make()


def test_command_bench_fails_on_a_garbled_level(tmp_path):
    """The trim bench run as signoff runs it exits non-zero before any simulation."""
    header = tmp_path / "header.spice"
    header.write_text(HEADER)
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* no cells\n")
    environment = dict(os.environ, SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(netlist), SIGNOFF_DIR=str(tmp_path),
                       SIGNOFF_IBIAS="nine", PATH=str(tmp_path))
    done = subprocess.run([sys.executable, "-m", "thrensa.trim_bench"], cwd=ROOT, env=environment, capture_output=True,
                          text=True, timeout=60)
    assert done.returncode != 0
    assert "SIGNOFF_IBIAS='nine'" in done.stderr
    assert "trim_code" not in done.stdout
    assert not list(tmp_path.rglob("*.sp"))


# PLAIN DECKS

@pytest.mark.parametrize("path", sorted((ROOT / "benches").glob("*.sp")), ids=lambda path: path.name)
def test_plain_decks_take_the_level_as_a_parameter(path):
    deck = path.read_text()
    assert re.findall(r"(?mi)^\.param\s+ibias\s*=\s*(\S+)\s*$", deck) == ["10u"]
    sources = bias_sources(deck)
    assert sources
    for source, pin, value in sources:
        assert "{ibias}" in value, f"{source} {value}"


def test_loop_feeds_its_four_bias_cells_from_the_level():
    sources = bias_sources((ROOT / "benches" / "loop.sp").read_text())
    assert [(pin, value) for _, pin, value in sources] == [(f"ibias{index}", "{ibias}") for index in range(1, 5)]
