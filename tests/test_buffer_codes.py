import pytest

from thrensa import buffer_codes, ngspice

OUTPUT = """line_mean           =  1.612000e+00
input_mean          =  1.650000e+00
xmx_vds             =  9.358000e-01
xmx_vdsat           =  2.154000e-01
unit_vds            =  9.350000e-01
unit_vdsat          =  3.265000e-01
offset_mv = -38.0
"""


def test_known_answer():
    values = buffer_codes.parse(OUTPUT, 17)
    assert values["offset_mv"] == pytest.approx(-38.0)
    assert values["xmx_margin_v"] == pytest.approx(0.7204)
    assert values["unit_margin_v"] == pytest.approx(0.6085)


def test_code_zero_has_no_unit_on_x():
    text = "\n".join(line for line in OUTPUT.splitlines() if not line.startswith("unit"))
    values = buffer_codes.parse(text, 0)
    assert values["unit_margin_v"] is None
    assert values["xmx_vds_v"] == pytest.approx(0.9358)


def test_deck_sets_the_code_on_the_pins():
    deck = buffer_codes.deck(".temp 27\n", "cells.spice", 16)
    assert "Roffset4 offset4 vdd 10k" in deck
    assert "Roffset0 offset0 0 10k" in deck
    assert "xtu4_00" in deck
    with pytest.raises(ValueError):
        buffer_codes.deck(".temp 27\n", "cells.spice", 32)


@pytest.mark.parametrize("text", [
    "",
    OUTPUT.replace("offset_mv = -38.0", "offset_mv = failed"),
    OUTPUT.replace("xmx_vdsat           =  2.154000e-01", "xmx_vdsat = nan"),
    OUTPUT.replace("unit_vds            =  9.350000e-01\n", ""),
    OUTPUT.replace("-38.0", "-3.8.0"),
    "meas tran xmx_vds avg v(x) from=8u to=10u failed!\n" + OUTPUT,
])
def test_missing_or_garbled_output_raises(text):
    with pytest.raises(ngspice.SimulationError):
        buffer_codes.parse(text, 17)
