# ==============================================================================
# test_regulated.py: the regulator in block benches
# ==============================================================================
import pytest

from khuren import regulated
from khuren.measure.edges import MeasurementError

MARKED = """* head
* ------------------------------------------------------------------ regulated supply
Vin     vin     0       {vin}
* ------------------------------------------------------------------ end of regulated supply
Vdd     vdd     0       {vdd}
"""


def test_body_fills_the_block_either_way():
    regulated_text = regulated.body(MARKED)
    direct_text = regulated.body(MARKED, regulated=False)
    assert "Xreg" in regulated_text and "{vreg}" not in regulated_text
    assert "Vdda    vdda    0       {vreg}" in direct_text and "Xreg" not in direct_text
    assert direct_text.endswith("Vdd     vdd     0       {vdd}\n")


@pytest.mark.parametrize("text", ["Vdd vdd 0 {vdd}\n", MARKED + MARKED])
def test_body_needs_exactly_one_block(text):
    with pytest.raises(MeasurementError):
        regulated.body(text)


def test_held_nodes_are_the_regulators_own():
    assert regulated.held(".nodeset v(vdda)=2.5")
    assert regulated.held(".nodeset v(xreg.pg)=2.3")
    assert not regulated.held(".nodeset v(xreg.xqa.t)=0")


def test_vdda_level_reads_the_seed():
    lines = [".nodeset v(vref)=1.58", ".nodeset v(vdda)=2.521", ".nodeset v(xreg.pg)=2.3"]
    assert regulated.vdda_level(lines) == pytest.approx(2.521)
    with pytest.raises(MeasurementError):
        regulated.vdda_level(lines[:1])
