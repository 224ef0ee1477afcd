# ==============================================================================
# edges.py: threshold crossings of sampled waveforms
# ==============================================================================
import numpy as np


class MeasurementError(ValueError):
    pass


def samples(time, value):
    """Checked float arrays of one waveform."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape:
        raise MeasurementError("time and value must be one-dimensional and of equal length")
    if time.size < 2:
        raise MeasurementError("a waveform needs at least two samples")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise MeasurementError("the waveform holds a value that is not finite")
    if np.any(np.diff(time) <= 0):
        raise MeasurementError("time must rise strictly")
    return time, value


def crossings(time, value, level, rising=True):
    """Times where the waveform crosses level, linearly interpolated."""
    time, value = samples(time, value)
    above = value >= level
    if rising:
        index = np.flatnonzero(~above[:-1] & above[1:])
    else:
        index = np.flatnonzero(above[:-1] & ~above[1:])
    v0, v1 = value[index], value[index + 1]
    return time[index] + (level - v0) / (v1 - v0) * (time[index + 1] - time[index])
