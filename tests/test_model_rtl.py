# ==============================================================================
# test_model_rtl.py: model PI filter against pi_filter.sv in Icarus
# ==============================================================================
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from khuren.model import constants, loop
from khuren.model.loop import PiFilter

ROOT = Path(__file__).resolve().parents[1]
TESTBENCH = Path(__file__).parent / "cases" / "pi_filter_tb.sv"
SOURCES = [ROOT / "rtl" / name for name in ("khuren_pkg.sv", "clock_gate.sv", "loop_gains.sv", "pi_filter.sv")] + [TESTBENCH]
SETUP = 24                  # frozen cycles while loop_gains forms the gains


def vectors(seed, count):
    random = np.random.default_rng(seed)
    rows = [(4, 0, 0, 0, 1, 0)] * SETUP + [(4, 0, 0, 0, 0, 1)]
    for _ in range(count):
        flags = random.choice(4, p=[0.8, 0.09, 0.09, 0.02])
        rows.append((int(random.integers(0, 9)), int(flags in (1, 3)), int(flags in (2, 3)),
                     int(random.integers(0, 8)), 0, 0))
    return rows


def simulate(folder, rows, alpha, rho, scale, preset):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("iverilog is not installed")
    for source in SOURCES:
        if not source.is_file():
            pytest.fail(f"{source} does not exist")
    (folder / "vectors.txt").write_text("".join(" ".join(map(str, row)) + "\n" for row in rows))
    build = subprocess.run(["iverilog", "-g2012", "-o", "tb.vvp", *map(str, SOURCES)], cwd=folder,
                           capture_output=True, text=True)
    assert build.returncode == 0, build.stderr
    run = subprocess.run(["vvp", "-n", "tb.vvp", f"+alpha={alpha}", f"+rho={rho}", f"+scale={scale}",
                          f"+preset={preset}"], cwd=folder, capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
    results = [tuple(int(value) for value in line.split()) for line in (folder / "results.txt").read_text().splitlines()]
    assert len(results) == len(rows)
    return results[SETUP:]


def model(rows, alpha, rho, scale, preset):
    """Outputs of the model filter from the load row on; each code answers the row before it."""
    pi = PiFilter(0, 0, fields=loop.register_fields(alpha, rho, scale), dither_sign=constants.load().dither_sign)
    pi.integral = preset
    centre = (2 * loop.CENTRE_CODE + 1) << (loop.INTEGRAL_FRACTION - 1)
    frozen = rows[SETUP - 1]
    expected = [(min(max((centre + preset) >> 13, 0), 127), pi.phase_error_eighths(*frozen[:3], frozen[3]), preset)]
    pi.sample = (rows[SETUP][0], bool(rows[SETUP][1]), bool(rows[SETUP][2]), rows[SETUP][3])
    for ones, early, late, dither, _, _ in rows[SETUP + 1:]:
        fine = pi.update(ones, bool(early), bool(late), dither)
        expected.append((fine, int(round(pi.error * 8)), pi.integral))
    return expected


@pytest.mark.parametrize("alpha, rho, scale, preset, seed", [
    (2693, 19, 14507, -7 * 8192, 1),          # default gains at the slow example
    (2693, 19, 3000, 20 * 8192 + 4321, 2),    # weak loop near a rail
    (60000, 60000, 65535, 0, 3),              # both products saturate
    (40000, 65535, 30000, -63 * 8192, 4),     # integrator and code saturate
])
def test_model_filter_matches_the_rtl(tmp_path, alpha, rho, scale, preset, seed):
    rows = vectors(seed, 400)
    rtl = simulate(tmp_path, rows, alpha, rho, scale, preset)
    mirror = model(rows, alpha, rho, scale, preset)
    mismatches = [n for n, (a, b) in enumerate(zip(rtl, mirror)) if a != b]
    assert not mismatches, f"first mismatch at vector {mismatches[0]}: rtl {rtl[mismatches[0]]}, model {mirror[mismatches[0]]}"


# ------------------------------------------------------------------ step run against pi_cosim

COSIM_SOURCES = [ROOT / "rtl" / name for name in ("khuren_pkg.sv", "reset_sync.sv", "lfsr.sv", "pi_filter.sv",
                                                   "pi_cosim.sv")] + [Path(__file__).parent / "cases" / "pi_cosim_tb.sv"]


@pytest.mark.parametrize("phase, preset", [(2e-12, 57), (-6e-12, 59)])
def test_step_run_replays_on_pi_cosim(tmp_path, phase, preset):
    from khuren import loop_gain
    from khuren.model.parameters import Parameters

    params = Parameters.from_json(Path(__file__).parent / "cases" / "parameters_slow_example.json")
    kp_field, ki_field, kp, ki = loop_gain.cosim_fields(*loop_gain.gains(5e6, 1.0, 150e3, 17e-12, 4e9))
    seed = constants.load().lfsr_track_seed
    run = loop.step_run(params, kp, ki, phase, 23, preset, preset - 64.0, seed, record=True)

    for source in COSIM_SOURCES:
        if not source.is_file():
            pytest.fail(f"{source} does not exist")
    rows = zip(run["ones"], run["early"], run["late"])
    (tmp_path / "vectors.txt").write_text("".join(f"{o} {e} {l}\n" for o, e, l in rows))
    build = subprocess.run(["iverilog", "-g2012", "-o", "tb.vvp", *map(str, COSIM_SOURCES)], cwd=tmp_path,
                           capture_output=True, text=True)
    assert build.returncode == 0, build.stderr
    sim = subprocess.run(["vvp", "-n", "tb.vvp", f"+preset={preset}", f"+kp={kp_field}", f"+ki={ki_field}"],
                         cwd=tmp_path, capture_output=True, text=True)
    assert sim.returncode == 0, sim.stdout + sim.stderr
    rtl = np.array([[int(value) for value in line.split()] for line in (tmp_path / "results.txt").read_text().splitlines()])

    # d driven after edge n is the d applied at edge n + 1
    assert rtl.shape == (len(run["fine"]), 4)
    assert np.array_equal(rtl[:, 0], run["fine"])
    assert np.array_equal(rtl[:-1, 1], run["dither"][1:])
    assert np.array_equal(rtl[:, 2], np.round(8 * run["error"]).astype(int))
    assert np.ptp(run["dither"]) > 0
