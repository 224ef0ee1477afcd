# ==============================================================================
# test_reduce_extracted.py: merging of extracted bank netlists
# ==============================================================================
import pytest

from khuren.reduce import ReduceError, reduce

NETLIST = """* unit test netlist
.subckt bank tank_p gate vss
X0 tank_p g cap_cmim l=1u w=1u
X1 tank_p g cap_cmim l=1u w=1u
X2 tank_p g cap_cmim l=1u w=1u m=2
X3 ch g ch vss sg13_lv_nmos ad=1p pd=4u as=3p ps=12u w=0.6u l=0.42u
X4 ch g ch vss sg13_lv_nmos ad=1p pd=4u as=0 ps=0 w=0.6u l=0.42u
X5 tank_p tank_p cap_cmim l=2u w=2u
Cw0 tank_p body 2f
Cw1 body vss 2f
Cw2 tank_p vss 1f
Cw3 vss tank_p 0.5f
Rfloat0 body 0 1e15
.ends bank
"""


def lines_of(text, start):
    return [line for line in text.splitlines() if line.startswith(start)]


# ------------------------------------------------------------------ parallel devices

def test_parallel_mims_merge_with_their_count():
    text, _, _ = reduce(NETLIST, "test")
    mims = [line for line in lines_of(text, "X") if "cap_cmim l=1u" in line]
    assert mims == [mims[0]] and mims[0].endswith("m=4")


def test_merged_varactor_keeps_total_diffusion():
    text, _, _ = reduce(NETLIST, "test")
    (varactor,) = [line for line in lines_of(text, "X") if "sg13_lv_nmos" in line]
    params = dict(token.split("=") for token in varactor.split() if "=" in token)
    assert params["m"] == "2"
    assert float(params["as"]) == pytest.approx(1.5e-12)
    assert float(params["ad"]) == pytest.approx(1e-12)


def test_unequal_sizes_stay_apart():
    text, _, _ = reduce(NETLIST.replace("X1 tank_p g cap_cmim l=1u w=1u", "X1 tank_p g cap_cmim l=1u w=2u"), "test")
    mims = [line for line in lines_of(text, "X") if "tank_p g cap_cmim" in line]
    assert len(mims) == 2


# ------------------------------------------------------------------ capacitors

def test_floating_net_becomes_series_capacitor():
    text, total_in, total_out = reduce(NETLIST, "test")
    caps = {tuple(line.split()[1:3]): float(line.split()[3]) for line in lines_of(text, "C")}
    # 2 fF and 2 fF in series give 1 fF, beside 1.5 fF already there
    assert caps == {("tank_p", "vss"): pytest.approx(2.5e-15)}
    assert total_in == pytest.approx(5.5e-15) and total_out == pytest.approx(2.5e-15)
    assert not lines_of(text, "Rfloat")


def test_floating_net_on_a_device_is_kept():
    text, _, _ = reduce(NETLIST.replace("X4 ch g ch vss", "X4 ch body ch vss"), "test")
    assert lines_of(text, "Rfloat") == ["Rfloat0 body 0 1e15"]


# ------------------------------------------------------------------ bad input

@pytest.mark.parametrize("broken", [
    "",
    NETLIST.replace(".ends bank", ""),
    NETLIST.replace("Cw2 tank_p vss 1f", "Cw2 tank_p vss onefemto"),
    NETLIST.replace("X0 tank_p g cap_cmim l=1u w=1u", "X0 tank_p g cap_cmim"),
    NETLIST.replace("Cw3 vss tank_p 0.5f", "L1 vss tank_p 1n"),
])
def test_garbled_netlist_fails(broken):
    with pytest.raises(ReduceError):
        reduce(broken, "test")
