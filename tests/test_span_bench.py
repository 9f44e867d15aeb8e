import pytest

from thrensa import ngspice, span_bench

# Printed by the span deck at tt, 27 C and 5.0 V, rounded
OUTPUT = """input_0             =  8.000000e-01
bottom_0            =  7.628000e-01
top_0               =  8.343000e-01
input_1             =  1.650000e+00
bottom_1            =  1.613000e+00
top_1               =  1.684200e+00
input_2             =  2.800000e+00
bottom_2            =  2.763000e+00
top_2               =  2.834400e+00
"""


def test_known_answer():
    spans = span_bench.parse(OUTPUT)
    assert spans == pytest.approx([71.5e-3, 71.2e-3, 71.4e-3])


def test_drift_in_both_directions():
    assert span_bench.drift(73.0e-3, 71.0e-3) == pytest.approx(2.8169, abs=1e-4)
    assert span_bench.drift(71.0e-3, 73.0e-3) == pytest.approx(-2.7397, abs=1e-4)
    assert span_bench.drift(71.0e-3, 71.0e-3) == 0


def test_levels_keep_their_order():
    text = OUTPUT.replace("top_2               =  2.834400e+00", "top_2 = 2.8644")
    spans = span_bench.parse(text)
    assert spans[2] == pytest.approx(101.4e-3)
    assert spans[0] == pytest.approx(71.5e-3)


def test_swapped_codes_raise():
    text = OUTPUT.replace("bottom_1            =  1.613000e+00", "bottom_1 = 1.6842").replace(
        "top_1               =  1.684200e+00", "top_1 = 1.613")
    with pytest.raises(ngspice.SimulationError, match="not above"):
        span_bench.parse(text)


def test_reference_that_is_not_positive_raises():
    with pytest.raises(ngspice.SimulationError):
        span_bench.drift(71.0e-3, 0.0)


def test_deck_puts_each_end_code_on_its_own_buffer():
    deck = span_bench.deck(".temp 27\n.param vdd=5\n", "cells.spice")
    assert "Rbottom4 bottom4 0 10k" in deck
    assert "Rtop4 top4 vdd 10k" in deck
    assert "Xbuffer31 inp line31 line31 vbn31 vbp31 top0 top1 top2 top3 top4 vdd 0 output_buffer" in deck
    assert "meas tran top_2 avg v(line31) from=2.8e-05 to=3e-05" in deck


@pytest.mark.parametrize("text", [
    "",
    OUTPUT.replace("top_1               =  1.684200e+00", "top_1 = failed"),
    OUTPUT.replace("bottom_2            =  2.763000e+00\n", ""),
    OUTPUT.replace("input_0             =  8.000000e-01", "input_0 = nan"),
    OUTPUT.replace("1.613000e+00", "1.61.3"),
    "meas tran bottom_0 avg v(line0) from=8e-06 to=1e-05 failed!\n" + OUTPUT,
])
def test_missing_or_garbled_output_raises(text):
    with pytest.raises(ngspice.SimulationError):
        span_bench.parse(text)
