# ==============================================================================
# test_divider_ic.py: waveform measures of the divider chain bench
# ==============================================================================
import numpy as np
import pytest

from khuren.benches import divider_ic as divider


def square(time, period, high, delay=0.0):
    phase = ((time - delay) / period) % 1.0
    return np.where(phase < high, 1.0, 0.0)


def test_crossings_sine_both_directions():
    time = np.linspace(0, 2e-9, 4001)
    wave = np.sin(2 * np.pi * 1e9 * time + 0.3)
    rising = divider.crossings(time, wave, 0.0, True)
    falling = divider.crossings(time, wave, 0.0, False)
    assert rising == pytest.approx([(2 * np.pi - 0.3) / (2 * np.pi) * 1e-9,
                                    (4 * np.pi - 0.3) / (2 * np.pi) * 1e-9], abs=1e-13)
    assert falling == pytest.approx([(np.pi - 0.3) / (2 * np.pi) * 1e-9,
                                     (3 * np.pi - 0.3) / (2 * np.pi) * 1e-9], abs=1e-13)


def test_crossings_rejects_bad_input():
    with pytest.raises(ValueError):
        divider.crossings([0.0, 1.0], [0.0], 0.0)
    with pytest.raises(ValueError):
        divider.crossings([], [], 0.0)


def test_stage_delay_picks_latest_input_edge():
    inputs = np.arange(10) * 1e-9
    assert divider.stage_delay(inputs, inputs[2:] + 0.2e-9, 1e-9) == pytest.approx(0.2e-9)
    assert divider.stage_delay(inputs, inputs[2:] + 0.45e-9, 1e-9) == pytest.approx(0.45e-9)
    with pytest.raises(ValueError):
        divider.stage_delay(inputs, inputs[2:] + 0.7e-9, 1e-9)
    with pytest.raises(ValueError):
        divider.stage_delay(inputs + 5e-9, [1e-9], 1e-9)


def test_duty_distinguishes_high_time():
    time = np.linspace(0, 10e-9, 100001)
    assert divider.duty(time, square(time, 1e-9, 0.3, 0.1e-9), 0.5) == pytest.approx(0.3, abs=0.002)
    assert divider.duty(time, square(time, 1e-9, 0.7, 0.1e-9), 0.5) == pytest.approx(0.7, abs=0.002)
    with pytest.raises(ValueError):
        divider.duty(time[:10], square(time[:10], 1e-9, 0.5), 0.5)


def test_next_state_legal_cycle_and_recovery():
    state = "0000"
    for expected in divider.LEGAL[1:] + divider.LEGAL[:1]:
        state = divider.next_state(state)
        assert state == expected
    for number in range(16):
        state = format(number, "04b")
        for _ in range(8):
            state = divider.next_state(state)
        assert state in divider.LEGAL
    assert divider.next_state("1110", rst_n=0) == "0111"


def test_read_raw_round_trip_and_garbage(tmp_path):
    names = ["time", "v(a)", "i(vx)"]
    table = np.array([[0.0, 1.0, -2.0], [1e-9, 0.5, 3.0]])
    head = ["Title: t", "Plotname: Transient Analysis", "Flags: real", f"No. Variables: {len(names)}",
            f"No. Points: {len(table)}", "Variables:"]
    head += [f"\t{k}\t{name}\tvoltage" for k, name in enumerate(names)]
    path = tmp_path / "t.raw"
    path.write_bytes(("\n".join(head) + "\nBinary:\n").encode() + table.astype("<f8").tobytes())
    raw = divider.read_raw(path)
    assert raw["v(a)"] == pytest.approx([1.0, 0.5])
    assert raw["i(vx)"] == pytest.approx([-2.0, 3.0])
    bad = tmp_path / "bad.raw"
    bad.write_text("not a raw file")
    with pytest.raises(ValueError):
        divider.read_raw(bad)
