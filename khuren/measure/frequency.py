# ==============================================================================
# frequency.py: oscillator frequency, swing and start-up
# ==============================================================================
import numpy as np

from .edges import MeasurementError, crossings, samples


def _cycles(time, value, start):
    """Rising zero-crossing times from start on, with at least two whole cycles."""
    edges = crossings(time, value, 0.0, rising=True)
    edges = edges[edges >= start]
    if edges.size < 3:
        raise MeasurementError(f"{edges.size} rising crossings after {start:g} s, too few for a frequency")
    return edges


def frequency(time, value, start=0.0):
    """Mean frequency from rising zero crossings after start (whole cycles only)."""
    edges = _cycles(time, value, start)
    return (edges.size - 1) / (edges[-1] - edges[0])


def cycle_swings(time, value, start=0.0):
    """Half the peak-to-peak value of each whole cycle after start, with the cycle's start time."""
    time, value = samples(time, value)
    edges = _cycles(time, value, start)
    bounds = np.searchsorted(time, edges)
    swings = [np.ptp(value[first:last]) / 2 for first, last in zip(bounds[:-1], bounds[1:])]
    return edges[:-1], np.array(swings)


def peak_swing(time, value, start=0.0):
    """Mean peak value of a zero-centred (differential) waveform over the cycles after start."""
    return float(np.mean(cycle_swings(time, value, start)[1]))


def smallest_swing(time, value, start=0.0):
    """Smallest peak-to-peak value of one whole cycle of a zero-centred waveform after start."""
    return float(2 * np.min(cycle_swings(time, value, start)[1]))


def startup_time(time, value, fraction=0.9):
    """Start of the first cycle whose swing reaches fraction of the final cycle's swing."""
    if not 0 < fraction <= 1:
        raise MeasurementError("fraction must lie in (0, 1]")
    starts, swings = cycle_swings(time, value)
    reached = np.flatnonzero(swings >= fraction * swings[-1])
    return float(starts[reached[0]])
