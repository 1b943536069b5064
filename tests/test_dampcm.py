# ==============================================================================
# test_dampcm.py : netlist and log readers of the damping CM bench
# ==============================================================================

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import dampcm  # noqa: E402
import filter as bench  # noqa: E402

BIQUAD = """\
.subckt other a b
xd a b ota_wrong k=1
.ends other
.subckt biquad bpp bpn vdd vss kd=0.076
xia bpp bpn vdd vss ota_int
xd bpp bpn bpn bpp vdd vss ota_gm_slip k={kd}
xdummy bpp bpn ota_gm k=0.1
.ends biquad
"""


def test_damping_cell_inside_biquad():
    assert dampcm.damping_cell(BIQUAD) == "ota_gm_slip"


def test_damping_cell_product():
    text = (Path(__file__).resolve().parent.parent / "circuits" / "biquad.sp").read_text()
    assert dampcm.damping_cell(text) == "ota_gm"


@pytest.mark.parametrize("text", ["", BIQUAD.replace("xd bpp", "xq bpp"), BIQUAD.replace(".subckt biquad", ".subckt bq")])
def test_damping_cell_missing(text):
    with pytest.raises(bench.BenchError):
        dampcm.damping_cell(text)


def test_probed_product_wrapper():
    text = dampcm.probed("ota_gm")
    assert text.startswith(".subckt ota_gm ")
    assert " cmo cmi " in text and " cmc cmc " not in text
    assert "vbrk cmx cmi" in text and text.rstrip().endswith(".ends ota_gm")


def test_probed_unknown_cell():
    with pytest.raises(bench.BenchError):
        dampcm.probed("ota_none")


LOG = "Circuit: * dampcm\ncm_error_mv = 1.0567618574e+01\nother = 2\n"


def test_printed_known():
    assert dampcm.printed(LOG, "cm_error_mv") == pytest.approx(10.567618574)
    assert dampcm.printed(LOG.replace("1.0567", "-1.0567"), "cm_error_mv") == pytest.approx(-10.567618574)


@pytest.mark.parametrize("text", ["", LOG + LOG, LOG.replace("1.0567618574e+01", "nan-ish"),
                                  LOG.replace("1.0567618574e+01", "nan"),
                                  LOG.replace("cm_error_mv =", "cm_error =")])
def test_printed_rejects(text):
    with pytest.raises(bench.BenchError):
        dampcm.printed(text, "cm_error_mv")
