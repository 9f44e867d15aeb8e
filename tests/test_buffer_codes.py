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


SCHEMATIC = {"xmx": buffer_codes.NMOS.format("xmx"), "aux": buffer_codes.PMOS.format("xab0a")}


def test_deck_sets_the_code_on_the_pins():
    deck = buffer_codes.deck(".temp 27\n", "cells.spice", 16, devices=SCHEMATIC)
    assert "Roffset4 offset4 vdd 10k" in deck
    assert "Roffset0 offset0 0 10k" in deck
    assert "@m.xbuffer.xab0a.msky130_fd_pr__pfet_g5v0d10v5[vdsat]" in deck
    with pytest.raises(ValueError):
        buffer_codes.deck(".temp 27\n", "cells.spice", 32, devices=SCHEMATIC)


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


def test_probes_find_the_devices_by_name_or_by_their_nets():
    schematic = (buffer_codes.corners.ROOT / "cells" / "output_buffer.spice").read_text()
    assert buffer_codes.probes(schematic) == SCHEMATIC
    extracted = (".subckt output_buffer inp inn out\n"
                 "X4 vss mirror x vss sky130_fd_pr__nfet_g5v0d10v5 w=12 l=8\n"
                 "X7 x select xab1b vdd sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=1\n.ends\n")
    assert buffer_codes.probes(extracted) == {"xmx": buffer_codes.NMOS.format("x4"), "aux": buffer_codes.PMOS.format("x7")}
    with pytest.raises(buffer_codes.ngspice.SimulationError, match="aux"):
        buffer_codes.probes(extracted.replace("select", "tapmid"))


def test_a_device_listed_source_first_reads_its_magnitudes():
    values = buffer_codes.parse(OUTPUT.replace("aux_vds             =  1.932000e+00", "aux_vds = -1.932")
                                .replace("aux_vdsat           =  5.372000e-01", "aux_vdsat = -0.5372"))
    assert values["aux_margin_v"] == pytest.approx(1.3948)
