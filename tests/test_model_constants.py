# ==============================================================================
# test_model_constants.py: constants read from the logic package
# ==============================================================================
from pathlib import Path

import pytest

from khuren.model import constants
from khuren.model.constants import ConstantsError

CASE = Path(__file__).parent / "cases" / "khuren_pkg_example.sv"


def variant(tmp_path, old, new):
    path = tmp_path / "khuren_pkg.sv"
    text = CASE.read_text()
    assert old in text
    path.write_text(text.replace(old, new))
    return path


# ------------------------------------------------------------------ case file

def test_case_package_values():
    found = constants.load(CASE)
    assert found.dither_sign == 1
    assert found.lfsr_width == 15
    assert found.lfsr_seed == 1
    assert found.lfsr_track_seed == 2
    assert found.states["StateReg"] == 0
    assert found.states["StateTrack"] == 7
    assert found.states["StateFail"] == 8
    assert len(found.states) == 9


def test_negative_sign_and_other_seed(tmp_path):
    path = variant(tmp_path, "DitherSign = 1;", "DitherSign = -1;")
    path.write_text(path.read_text().replace("15'h1;", "15'h4a3f;"))
    found = constants.load(path)
    assert found.dither_sign == -1
    assert found.lfsr_seed == 0x4A3F


@pytest.mark.parametrize("text, value", [("1", 1), ("-1", -1), ("15'h1", 1), ("4'sd7", 7), ("8'b1010_0101", 0xA5), ("12'o17", 15)])
def test_literals(text, value):
    assert constants.literal(text) == value


# ------------------------------------------------------------------ real package

def test_logic_package_parses():
    found = constants.load(constants.PACKAGE)
    assert found.dither_sign in (1, -1)
    assert found.lfsr_width == 15
    assert sorted(found.states.values()) == list(range(9))


def test_track_seed_is_4096_steps_on():
    from khuren.model.loop import Lfsr

    found = constants.load(constants.PACKAGE)
    lfsr = Lfsr(found.lfsr_seed)
    for _ in range(4096):
        lfsr.step()
    assert found.lfsr_track_seed == lfsr.state
    assert found.lfsr_track_seed != found.lfsr_seed


# ------------------------------------------------------------------ bad input

def test_missing_file_raises(tmp_path):
    with pytest.raises(ConstantsError):
        constants.load(tmp_path / "nokit_pkg.sv")


@pytest.mark.parametrize("old, new", [
    ("DitherSign = 1;", "DitherSgn = 1;"),
    ("StateHopcal  = 4'd6,", ""),
    ("15'h1;", "15'hZZ;"),
    ("15'h1;", "15'h0;"),
    ("15'h2;", "15'h0;"),
    ("LfsrTrackSeed", "LfsrTrack"),
    ("DitherSign = 1;", "DitherSign = 2;"),
    ("StateFail    = 4'd8", "StateFail    = 4'd7"),
    ("LfsrWidth  = 15;", "LfsrWidth  = WIDTH;"),
    ("StateBias    = 4'd1,", "StateBias    = 4'd1, StateBias = 4'd9,"),
    ("StateTrack   = 4'd7,", "StateTrack   = 3'd9,"),
])
def test_garbled_package_raises(tmp_path, old, new):
    with pytest.raises(ConstantsError):
        constants.load(variant(tmp_path, old, new))


def test_comment_is_not_read(tmp_path):
    path = variant(tmp_path, "localparam int          DitherSign = 1;", "// localparam int DitherSign = 1;")
    with pytest.raises(ConstantsError):
        constants.load(path)
