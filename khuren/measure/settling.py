# ==============================================================================
# settling.py: tank loading, settling and skew of a tuning array
# ==============================================================================
import numpy as np

from .edges import MeasurementError, crossings, samples


def cycle_admittance(time, voltage, current, frequency, points=200):
    """Capacitance and conductance a sine drive sees, one value per sliding period.

    Each value is taken over the period that ends at its time stamp, so a step
    never shows before it happens. A constant or slow current (a code-edge kick
    through a bias resistor) does not enter the first harmonic.
    """
    time, voltage = samples(time, voltage)
    _, current = samples(time, current)
    if frequency <= 0 or points < 8:
        raise MeasurementError("the drive frequency must be positive and a period needs 8 points or more")
    period = 1.0 / frequency
    if time[-1] - time[0] < 2 * period:
        raise MeasurementError("the waveform is shorter than two drive periods")

    # uniform grid
    grid = np.arange(time[0], time[-1], period / points)
    phasor = np.exp(-2j * np.pi * frequency * grid)
    kernel = np.ones(points) / points
    volts = np.convolve(np.interp(grid, time, voltage) * phasor, kernel, "valid")
    amps = np.convolve(np.interp(grid, time, current) * phasor, kernel, "valid")
    if np.any(np.abs(volts) < 1e-9):
        raise MeasurementError("the drive has no first harmonic in some period")

    admittance = amps / volts
    stamps = grid[points - 1:]
    return stamps, admittance.imag / (2 * np.pi * frequency), admittance.real


def settling_time(time, value, edge, end, fraction=0.05):
    """Time from edge until value stays within fraction of the step of its value at end."""
    time, value = samples(time, value)
    if not time[0] <= edge < end <= time[-1]:
        raise MeasurementError("edge and end must lie inside the waveform, edge first")
    before = np.interp(edge, time, value)
    final = np.interp(end, time, value)
    step = final - before
    if step == 0:
        raise MeasurementError("the value does not step between edge and end")

    window = (time > edge) & (time <= end)
    outside = np.abs(value[window] - final) > fraction * abs(step)
    if not outside.any():
        return 0.0
    last = np.flatnonzero(outside)[-1]
    stamps = time[window]
    if last + 1 >= stamps.size:
        raise MeasurementError("the value has not settled by the end time")
    return stamps[last + 1] - edge


def first_crossing(time, value, level, after):
    """Earliest crossing of level in either direction after a time."""
    found = np.concatenate([crossings(time, value, level, rising=True),
                            crossings(time, value, level, rising=False)])
    found = found[found > after]
    if found.size == 0:
        raise MeasurementError(f"no crossing of {level} after {after}")
    return found.min()


def skew(time, channels, level, after):
    """Spread of the first crossings of level by every channel after a time."""
    if len(channels) < 2:
        raise MeasurementError("skew needs two channels or more")
    moments = [first_crossing(time, value, level, after) for value in channels]
    return max(moments) - min(moments)


def decay_time(time, value, start, stop, final):
    """Time constant of an exponential approach to final, fitted between two times."""
    time, value = samples(time, value)
    window = (time >= start) & (time <= stop)
    distance = np.abs(value[window] - final)
    if window.sum() < 3 or np.any(distance <= 0):
        raise MeasurementError("the fit window needs three samples or more, all away from the final value")
    slope = np.polyfit(time[window], np.log(distance), 1)[0]
    if slope >= 0:
        raise MeasurementError("the value does not approach its final value")
    return -1.0 / slope


def cycle_mean(time, value, frequency, points=200):
    """Mean of a waveform over the period ending at each time stamp."""
    time, value = samples(time, value)
    period = 1.0 / frequency
    grid = np.arange(time[0], time[-1], period / points)
    if grid.size <= points:
        raise MeasurementError("the waveform is shorter than one period")
    mean = np.convolve(np.interp(grid, time, value), np.ones(points) / points, "valid")
    return grid[points - 1:], mean
