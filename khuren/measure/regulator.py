# ==============================================================================
# regulator.py: accuracy, start-up, loop gain and PSRR figures
# ==============================================================================
from pathlib import Path

import numpy as np

from .edges import MeasurementError


# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------

def read_table(path, names):
    """Real columns of a wrdata file written with one scale and vector names."""
    path = Path(path)
    try:
        with open(path) as handle:
            head = [name.lower() for name in handle.readline().split()]
            rows = handle.read().split("\n")
        table = np.loadtxt([row for row in rows if row.strip()], ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasurementError(f"can't read {path}: {error}") from None
    if not head or table.shape[1] != len(head) or table.shape[0] < 2:
        raise MeasurementError(f"{path} has {table.shape[1]} columns under {len(head)} names")
    if not np.all(np.isfinite(table)):
        raise MeasurementError(f"{path} holds a value that is not finite")
    columns = {name: table[:, index] for index, name in enumerate(head)}
    missing = [name for name in names if name.lower() not in columns]
    if missing:
        raise MeasurementError(f"{path} lacks {', '.join(missing)}")
    return [columns[name.lower()] for name in names]


def response(path, prefix):
    """Frequency and complex response of an AC table holding <prefix>_re and <prefix>_im."""
    frequency, real, imaginary = read_table(path, ["hz", f"{prefix}_re", f"{prefix}_im"])
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise MeasurementError(f"{path}: the frequency does not rise from a positive start")
    return frequency, real + 1j * imaginary


# ------------------------------------------------------------------------------
# DC and start-up
# ------------------------------------------------------------------------------

def error_pct(values, nominal):
    """Worst |v / nominal - 1| in percent."""
    values = np.atleast_1d(np.asarray(values, dtype=float))
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise MeasurementError("no finite output voltage to judge")
    if nominal <= 0:
        raise MeasurementError("the nominal output must be positive")
    return float(np.max(np.abs(values / nominal - 1)) * 100)


def settle_time(time, wave, start, band):
    """Time from start until the wave stays within band (relative) of its final value.

    The wave must have settled before its end, so the last tenth of the run
    has to lie inside the band.
    """
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    if time.shape != wave.shape or time.size < 10 or not np.all(np.isfinite(wave)):
        raise MeasurementError("a start-up wave needs equal, finite time and voltage vectors")
    if np.any(np.diff(time) <= 0):
        raise MeasurementError("time must rise along the start-up wave")
    if not time[0] <= start < time[-1]:
        raise MeasurementError("the enable edge lies outside the run")
    final = wave[-1]
    if final <= 0:
        raise MeasurementError("the output did not come up")
    outside = np.abs(wave - final) > band * final
    tail = time >= time[-1] - 0.1 * (time[-1] - start)
    if np.any(outside & tail):
        raise MeasurementError("the output is still moving at the end of the run")
    late = np.nonzero(outside & (time >= start))[0]
    if late.size == 0:
        return 0.0
    index = late[-1]
    return float(time[index + 1] - start)


def peak(time, wave, start):
    """Highest value of the wave after start."""
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    after = time >= start
    if time.shape != wave.shape or not np.any(after) or not np.all(np.isfinite(wave)):
        raise MeasurementError("no finite start-up wave after the enable edge")
    return float(np.max(wave[after]))


# ------------------------------------------------------------------------------
# Loop gain and supply rejection
# ------------------------------------------------------------------------------

def phase_margin(frequency, loop):
    """Unity-gain frequency and phase margin of a loop gain that is positive and large at DC.

    The phase is unwrapped from the lowest frequency, and the margin is taken
    at the last downward unity crossing, which is the one that sets stability.
    """
    frequency = np.asarray(frequency, dtype=float)
    loop = np.asarray(loop, dtype=complex)
    if frequency.shape != loop.shape or frequency.size < 3:
        raise MeasurementError("a loop gain needs equal frequency and response vectors")
    magnitude = np.abs(loop)
    if magnitude[0] <= 1:
        raise MeasurementError("the loop gain is below one at the lowest frequency")
    if loop[0].real <= 0:
        raise MeasurementError("the loop gain is not positive at DC, so the feedback sign is wrong")
    above = magnitude > 1
    falls = np.nonzero(above[:-1] & ~above[1:])[0]
    if falls.size == 0:
        raise MeasurementError("the loop gain does not cross unity in the run")
    index = falls[-1]
    phase = np.degrees(np.unwrap(np.angle(loop)))
    low, high = np.log(magnitude[index]), np.log(magnitude[index + 1])
    fraction = low / (low - high)
    log_f = np.log(frequency[index]) + fraction * (np.log(frequency[index + 1]) - np.log(frequency[index]))
    crossing = float(np.exp(log_f))
    phase_at = phase[index] + fraction * (phase[index + 1] - phase[index])
    return crossing, float(180 + phase_at)


def worst_db(frequency, transfer, low, high):
    """Largest magnitude of a transfer in dB from low to high, both ends inside the run."""
    frequency = np.asarray(frequency, dtype=float)
    transfer = np.asarray(transfer, dtype=complex)
    if frequency.shape != transfer.shape or frequency.size < 2:
        raise MeasurementError("a transfer needs equal frequency and response vectors")
    if frequency[0] > low or frequency[-1] < high or low >= high:
        raise MeasurementError(f"the run does not cover {low:g} to {high:g} Hz")
    band = (frequency >= low) & (frequency <= high)
    if np.count_nonzero(band) < 2:
        raise MeasurementError(f"fewer than two points from {low:g} to {high:g} Hz")
    magnitude = np.abs(transfer[band])
    if np.any(magnitude <= 0):
        raise MeasurementError("the transfer is zero inside the band")
    return float(np.max(20 * np.log10(magnitude)))


def write_curve(path, frequency, transfer):
    """frequency_hz, magnitude_db, phase_deg of a transfer."""
    transfer = np.asarray(transfer, dtype=complex)
    with open(path, "w") as handle:
        handle.write("frequency_hz,magnitude_db,phase_deg\n")
        phase = np.degrees(np.unwrap(np.angle(transfer)))
        for f, value, angle in zip(frequency, transfer, phase):
            handle.write(f"{f:.6e},{20 * np.log10(abs(value)):.4f},{angle:.3f}\n")


# ------------------------------------------------------------------------------
# Load transient
# ------------------------------------------------------------------------------

def window(time, wave, start, stop):
    """Samples of a wave from start to stop, both inside the run."""
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    if time.ndim != 1 or time.shape != wave.shape or time.size < 2:
        raise MeasurementError("a wave needs equal one-dimensional time and value vectors")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(wave))):
        raise MeasurementError("the wave holds a value that is not finite")
    if np.any(np.diff(time) <= 0):
        raise MeasurementError("time must rise along the wave")
    if not time[0] <= start < stop <= time[-1]:
        raise MeasurementError(f"the window {start:g} to {stop:g} s does not lie inside the run")
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise MeasurementError(f"fewer than two samples from {start:g} to {stop:g} s")
    return time[inside], wave[inside]


def lowest(time, wave, start, stop):
    """Lowest value of a wave from start to stop."""
    return float(np.min(window(time, wave, start, stop)[1]))


def highest(time, wave, start, stop):
    """Highest value of a wave from start to stop."""
    return float(np.max(window(time, wave, start, stop)[1]))


def mean(time, wave, start, stop):
    """Time average of a wave from start to stop."""
    time, wave = window(time, wave, start, stop)
    return float(np.trapezoid(wave, time) / (time[-1] - time[0]))


def swing(time, wave, start, stop):
    """Peak-to-peak of a wave from start to stop."""
    wave = window(time, wave, start, stop)[1]
    return float(np.max(wave) - np.min(wave))


def entry_time(time, wave, start, stop, final, band):
    """Time from start until the wave enters band (relative) of final for good, before stop.

    A wave still outside the band at stop has not settled, which fails.
    """
    if not np.isfinite(final) or final == 0:
        raise MeasurementError("the final value must be finite and not zero")
    if band <= 0:
        raise MeasurementError("the band must be positive")
    time, wave = window(time, wave, start, stop)
    outside = np.abs(wave - final) > band * abs(final)
    if outside[-1]:
        raise MeasurementError(f"the wave is still outside {band:.1%} of its final value at {stop:g} s")
    late = np.nonzero(outside)[0]
    if late.size == 0:
        return 0.0
    return float(time[late[-1] + 1] - start)


# ------------------------------------------------------------------------------
# Power good and crossings
# ------------------------------------------------------------------------------

def pgood_level_pct(time, vdda, pgood, start, high):
    """vdda where pgood rises after start, in percent from vdda's final value.

    pgood must start low and end high, and rise exactly once, at half of
    its high level.
    """
    time, vdda = window(time, vdda, start, float(np.asarray(time, dtype=float)[-1]))
    pgood = np.asarray(pgood, dtype=float)[-time.size:]
    if high <= 0:
        raise MeasurementError("the pgood high level must be positive")
    above = pgood > high / 2
    if above[0]:
        raise MeasurementError("pgood is already high when en rises")
    if not above[-1]:
        raise MeasurementError("pgood never rises")
    rises = np.nonzero(~above[:-1] & above[1:])[0]
    falls = np.nonzero(above[:-1] & ~above[1:])[0]
    if rises.size != 1 or falls.size:
        raise MeasurementError(f"pgood rises {rises.size} and falls {falls.size} times after en")
    index = rises[0]
    fraction = (high / 2 - pgood[index]) / (pgood[index + 1] - pgood[index])
    level = vdda[index] + fraction * (vdda[index + 1] - vdda[index])
    return float((level / vdda[-1] - 1) * 100)


def worst(values, larger_is_worse):
    """Worst of the figures of several runs: the largest, or with larger_is_worse False the smallest."""
    values = np.atleast_1d(np.asarray(values, dtype=float))
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise MeasurementError("no finite figure to pick the worst of")
    return float(np.max(values) if larger_is_worse else np.min(values))
