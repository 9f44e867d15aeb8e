import pytest

from thrensa import buffer_codes, ngspice

OUTPUT = """line_mean           =  1.612000e+00
input_mean          =  1.650000e+00
xmx_vds             =  9.358000e-01
xmx_vdsat           =  2.154000e-01
aux_vds             =  1.932000e+00
aux_vdsat           =  5.372000e-01
offset_mv = -38.0
"""


def test_known_answer():
    values = buffer_codes.parse(OUTPUT)
    assert values["offset_mv"] == pytest.approx(-38.0)
    assert values["xmx_margin_v"] == pytest.approx(0.7204)
    assert values["aux_margin_v"] == pytest.approx(1.3948)


def test_margins_keep_their_devices_apart():
    text = OUTPUT.replace("9.358000e-01", "2.000000e+00").replace("1.932000e+00", "9.000000e-01")
    values = buffer_codes.parse(text)
    assert values["xmx_margin_v"] == pytest.approx(1.7846)
    assert values["aux_margin_v"] == pytest.approx(0.3628)


def test_deck_sets_the_code_on_the_pins():
    deck = buffer_codes.deck(".temp 27\n", "cells.spice", 16)
    assert "Roffset4 offset4 vdd 10k" in deck
    assert "Roffset0 offset0 0 10k" in deck
    assert "@m.xbuffer.xab0a.msky130_fd_pr__pfet_g5v0d10v5[vdsat]" in deck
    with pytest.raises(ValueError):
        buffer_codes.deck(".temp 27\n", "cells.spice", 32)


@pytest.mark.parametrize("text", [
    "",
    OUTPUT.replace("offset_mv = -38.0", "offset_mv = failed"),
    OUTPUT.replace("xmx_vdsat           =  2.154000e-01", "xmx_vdsat = nan"),
    OUTPUT.replace("aux_vds             =  1.932000e+00\n", ""),
    OUTPUT.replace("-38.0", "-3.8.0"),
    "meas tran xmx_vds avg v(x) from=8u to=10u failed!\n" + OUTPUT,
])
def test_missing_or_garbled_output_raises(text):
    with pytest.raises(ngspice.SimulationError):
        buffer_codes.parse(text)
