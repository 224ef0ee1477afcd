# ==============================================================================
# spectrum.py: oscillator phase demodulation and spur tones
# ==============================================================================
import numpy as np

from .edges import MeasurementError, crossings, samples


def phase_deviation(time, value, start=0.0):
    """Phase of a zero-centred oscillation at its rising zero crossings, less a straight-line fit.

    Returns the crossing times, the phase deviation in radians (positive when a
    crossing comes early) and the mean frequency of the fit.
    """
    time, value = samples(time, value)
    edges = crossings(time, value, 0.0, rising=True)
    edges = edges[edges >= start]
    if edges.size < 16:
        raise MeasurementError(f"{edges.size} rising crossings after {start:g} s, too few for a phase")
    count = np.arange(edges.size, dtype=float)
    slope, offset = np.polyfit(count, edges, 1)
    if slope <= 0:
        raise MeasurementError("the crossings do not advance in time")
    late = edges - (offset + slope * count)
    return edges, -2 * np.pi * late / slope, 1.0 / slope


def phasors(time, phase, fundamental, harmonics=4, origin=None, minimum_periods=3.5):
    """Complex amplitude of each harmonic of fundamental in a sampled phase, as cos(w (t - origin)) minus i sin.

    One weighted least-squares fit holds a quadratic trend and a cosine and
    sine at every harmonic. The Hann weight keeps a tone at another frequency,
    and the settling drift of the oscillator, out of the harmonics.
    """
    time, phase = samples(time, phase)
    if fundamental <= 0 or harmonics < 1:
        raise MeasurementError("the fundamental must be positive, with at least one harmonic")
    span = time[-1] - time[0]
    if span * fundamental < minimum_periods:
        raise MeasurementError(f"{span * fundamental:.2f} periods of {fundamental:g} Hz, fewer than {minimum_periods}")
    nyquist = 0.5 / np.max(np.diff(time))
    if harmonics * fundamental >= nyquist:
        raise MeasurementError(f"harmonic {harmonics} of {fundamental:g} Hz lies above the sampling limit")

    origin = time[0] if origin is None else float(origin)
    centred = (time - time[0]) / span - 0.5
    columns = [np.ones_like(centred), centred, centred ** 2]
    for k in range(1, harmonics + 1):
        angle = 2 * np.pi * k * fundamental * (time - origin)
        columns += [np.cos(angle), np.sin(angle)]
    basis = np.column_stack(columns)
    weight = np.sin(np.pi * (centred + 0.5))
    solution, *_ = np.linalg.lstsq(basis * weight[:, None], phase * weight, rcond=None)
    return solution[3::2] - 1j * solution[4::2]


def tones(time, phase, fundamental, harmonics=4, minimum_periods=3.5):
    """Peak amplitude in radians of each harmonic of fundamental in a sampled phase."""
    return np.abs(phasors(time, phase, fundamental, harmonics, minimum_periods=minimum_periods))


def spur_dbc(beta):
    """Sideband of a narrow-band phase modulation of peak beta radians, in dBc."""
    beta = np.asarray(beta, dtype=float)
    if np.any(~np.isfinite(beta)) or np.any(beta <= 0):
        raise MeasurementError("a phase modulation must have a finite positive amplitude")
    return 20 * np.log10(beta / 2)


def worst_spur(time, value, fundamental, start=0.0, harmonics=4):
    """Largest sideband over the harmonics of fundamental, with every harmonic's level in dBc."""
    edges, phase, _ = phase_deviation(time, value, start)
    levels = spur_dbc(tones(edges, phase, fundamental, harmonics))
    return float(np.max(levels)), levels


def worst_over_phase(edge_phases, rows, orders=(2, 4)):
    """Largest magnitude of each harmonic over the DCO phase at which the code edges land.

    rows holds the complex harmonics of runs whose edges land at edge_phases
    (DCO cycles). Each harmonic is fitted by least squares as a constant plus a
    cosine and sine at each order of the DCO phase, and the fit is searched
    over a whole cycle.
    """
    phases = np.asarray(edge_phases, dtype=float)
    rows = np.asarray(rows, dtype=complex)
    unknowns = 1 + 2 * len(orders)
    if phases.ndim != 1 or rows.ndim != 2 or rows.shape[0] != phases.size or not np.all(np.isfinite(rows)):
        raise MeasurementError("the phase fit needs finite harmonics of one run at each edge phase")
    if phases.size < unknowns:
        raise MeasurementError(f"{phases.size} runs cannot fit {unknowns} terms of the edge phase")

    def basis(points):
        columns = [np.ones_like(points)]
        for order in orders:
            columns += [np.cos(2 * np.pi * order * points), np.sin(2 * np.pi * order * points)]
        return np.column_stack(columns)

    system = basis(phases)
    if np.linalg.matrix_rank(system) < unknowns:
        raise MeasurementError("the edge phases do not separate the terms of the fit")
    coefficients, *_ = np.linalg.lstsq(system, rows, rcond=None)
    grid = np.linspace(0.0, 1.0, 721)
    return np.max(np.abs(basis(grid) @ coefficients), axis=0)


def edge_skew(time, waves, edge, rising, level, span):
    """Spread of the level crossings of several lines after one code edge, and the latest 95% settling.

    rising gives the direction of each line. Every line must cross exactly once
    within span of the edge and end the span at its new rail.
    """
    time = np.asarray(time, dtype=float)
    if len(waves) != len(rising) or len(waves) < 2:
        raise MeasurementError("a skew needs at least two lines, each with a direction")
    times, settled = [], []
    inside = (time > edge) & (time < edge + span)
    for wave, up in zip(waves, rising):
        found = crossings(time, wave, level, rising=up)
        found = found[(found > edge) & (found < edge + span)]
        if found.size != 1:
            raise MeasurementError(f"a line crosses {found.size} times within {span:g} s of the edge at {edge:g} s")
        times.append(found[0])
        final = 2 * level if up else 0.0
        away = np.flatnonzero(np.abs(np.asarray(wave)[inside] - final) > 0.05 * 2 * level)
        if away.size and away[-1] == np.count_nonzero(inside) - 1:
            raise MeasurementError(f"a line does not settle within {span:g} s of the edge at {edge:g} s")
        settled.append(time[inside][away[-1] + 1] if away.size else edge)
    return max(times) - min(times), max(settled) - edge
