# ==============================================================================
# test_model_plot.py: phase-noise plot from a parameter file
# ==============================================================================
from pathlib import Path

import pytest

from khuren.model import constants, jitter, plot
from khuren.model.parameters import ParameterError

CASES = Path(__file__).parent / "cases"
EXAMPLE = CASES / "parameters_slow_example.json"


@pytest.fixture(autouse=True)
def package(monkeypatch):
    monkeypatch.setattr(constants, "package", lambda: constants.load(CASES / "khuren_pkg_example.sv"))


def test_plot_names_the_run_and_says_estimate(tmp_path):
    png = tmp_path / "phase_noise.png"
    result = plot.phase_noise(EXAMPLE, png, run="example case", cycles=jitter.SEGMENT, cases=("quantizer_dither",))
    assert png.stat().st_size > 10000
    assert "estimate" in result["title"]
    assert "example case" in result["title"]
    assert "slow" in result["title"]


def test_missing_parameter_file_raises(tmp_path):
    with pytest.raises(ParameterError):
        plot.phase_noise(tmp_path / "nokit.json", tmp_path / "out.png")


def test_garbled_parameter_file_raises(tmp_path):
    garbled = tmp_path / "garbled.json"
    garbled.write_text(EXAMPLE.read_text()[:500])
    with pytest.raises(ParameterError):
        plot.phase_noise(garbled, tmp_path / "out.png")
