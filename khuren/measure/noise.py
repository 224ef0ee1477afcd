# ==============================================================================
# noise.py: impulse sensitivity, phase noise and edge jitter
# ==============================================================================
import numpy as np

from .edges import MeasurementError, crossings, samples

TWO_PI = 2 * np.pi


# ------------------------------------------------------------------ kick response

def kick_response(reference, kicked, kicks, settle=6, average=3):
    """Phase of each kick (rad after the rising zero crossing) and the phase step it left (rad).

    reference and kicked are (time, value) pairs of the same oscillator from the same
    state, one of them with charge kicks at the given times. The step is read from
    zero crossings, averaged over `average` cycles before the kick and over `average`
    cycles that start `settle` cycles after it, so the amplitude has relaxed.
    """
    ref = crossings(*samples(*reference), 0.0)
    hit = crossings(*samples(*kicked), 0.0)
    kicks = np.asarray(kicks, dtype=float)
    if kicks.ndim != 1 or kicks.size == 0 or not np.all(np.isfinite(kicks)):
        raise MeasurementError("kick times must be a non-empty list of finite numbers")
    if np.any(np.diff(kicks) <= 0):
        raise MeasurementError("kick times must rise strictly")
    if ref.size < 4 or abs(ref.size - hit.size) > 1:
        raise MeasurementError(f"the runs give {ref.size} and {hit.size} crossings")
    count = min(ref.size, hit.size)
    ref, hit = ref[:count], hit[:count]
    period = float(np.median(np.diff(ref)))
    if np.max(np.abs(hit - ref)) > period / 4:
        raise MeasurementError("the kicked run has slipped a quarter cycle from the reference")
    advance = -TWO_PI * (hit - ref) / period

    ends = np.append(kicks[1:], ref[-1] + period / 2)
    phases, steps = [], []
    for start, end in zip(kicks, ends):
        before = np.flatnonzero(ref < start)[-average:]
        after = np.flatnonzero((ref >= start + settle * period) & (ref < end))[:average]
        if before.size < average or after.size < average:
            raise MeasurementError(f"too few cycles around the kick at {start:.4e} s")
        last = before[-1]
        if last + 1 >= count:
            raise MeasurementError(f"the kick at {start:.4e} s lies after the last crossing")
        local = ref[last + 1] - ref[last]
        phase = TWO_PI * (start - ref[last]) / local + advance[last]
        phases.append(phase % TWO_PI)
        steps.append(float(np.mean(advance[after]) - np.mean(advance[before])))
    return np.array(phases), np.array(steps)


def sensitivity(steps, charges):
    """Phase step per unit charge (rad/C) of each kick, Gamma/q_max in Hajimiri's terms."""
    steps = np.asarray(steps, dtype=float)
    charges = np.broadcast_to(np.asarray(charges, dtype=float), steps.shape)
    if not (np.all(np.isfinite(steps)) and np.all(np.isfinite(charges))):
        raise MeasurementError("steps and charges must be finite")
    if np.any(charges == 0):
        raise MeasurementError("a kick of zero charge gives no sensitivity")
    return steps / charges


# ------------------------------------------------------------------ impulse sensitivity function

class Isf:
    """Fourier series fitted to sampled values of a periodic function of phase."""

    def __init__(self, phases, values, harmonics=4):
        phases = np.asarray(phases, dtype=float)
        values = np.asarray(values, dtype=float)
        if phases.ndim != 1 or phases.shape != values.shape:
            raise MeasurementError("phases and values must be one-dimensional and of equal length")
        if not (np.all(np.isfinite(phases)) and np.all(np.isfinite(values))):
            raise MeasurementError("phases or values hold a value that is not finite")
        if phases.size < 2 * harmonics + 3:
            raise MeasurementError(f"{phases.size} samples are too few for {harmonics} harmonics")
        wrapped = np.sort(phases % TWO_PI)
        gap = np.max(np.diff(np.append(wrapped, wrapped[0] + TWO_PI)))
        if gap > np.pi / harmonics:
            raise MeasurementError(f"the samples leave a gap of {np.degrees(gap):.0f} degrees in the cycle")
        self.harmonics = harmonics
        self.coefficients = np.linalg.lstsq(self._basis(phases), values, rcond=None)[0]
        self.residual = float(np.sqrt(np.mean((self(phases) - values) ** 2)))

    def _basis(self, phases):
        columns = [np.ones_like(phases)]
        for n in range(1, self.harmonics + 1):
            columns += [np.cos(n * phases), np.sin(n * phases)]
        return np.column_stack(columns)

    def __call__(self, phases):
        phases = np.asarray(phases, dtype=float)
        return self._basis(np.atleast_1d(phases)) @ self.coefficients

    @property
    def dc(self):
        return float(self.coefficients[0])

    @property
    def rms(self):
        return float(np.sqrt(self.coefficients[0] ** 2 + np.sum(self.coefficients[1:] ** 2) / 2))


# ------------------------------------------------------------------ phase noise

def _positive(name, value):
    value = np.asarray(value, dtype=float)
    if not np.all(np.isfinite(value)) or np.any(value <= 0):
        raise MeasurementError(f"{name} must be finite and above zero")
    return value


def white_dbc(gamma_rms, density, q_max, offset):
    """Hajimiri's 1/f^2 phase noise, L = Gamma_rms^2 i_n^2/df / (2 q_max^2 dw^2), in dBc/Hz."""
    gamma_rms = _positive("gamma_rms", gamma_rms)
    density, q_max, offset = (_positive(name, value) for name, value in
                              (("density", density), ("q_max", q_max), ("offset", offset)))
    return 10 * np.log10(gamma_rms**2 * density / (2 * q_max**2 * (TWO_PI * offset) ** 2))


def weighted_density(sens_p, sens_n, density_p, density_n, density_sum):
    """Noise density weighted by the sensitivity at each bias point, (rad/s)^2/Hz.

    The short-circuit noise currents of both tank nodes are correlated (the tail
    splits between them), so their sum is needed too: 2 Re S_pn = S_sum - S_p - S_n.
    """
    arrays = [np.asarray(value, dtype=float) for value in (sens_p, sens_n, density_p, density_n, density_sum)]
    if any(array.shape != arrays[0].shape or array.ndim != 1 for array in arrays):
        raise MeasurementError("sensitivities and densities must be one-dimensional and of equal length")
    if not all(np.all(np.isfinite(array)) for array in arrays):
        raise MeasurementError("a sensitivity or density is not finite")
    sens_p, sens_n, density_p, density_n, density_sum = arrays
    if np.any(density_p < 0) or np.any(density_n < 0) or np.any(density_sum < 0):
        raise MeasurementError("a noise density is negative")
    cross = density_sum - density_p - density_n
    weighted = sens_p**2 * density_p + sens_n**2 * density_n + sens_p * sens_n * cross
    return np.maximum(weighted, 0.0)


def cyclostationary_dbc(weighted, offset):
    """1/f^2 phase noise from the cycle mean of the weighted density, in dBc/Hz."""
    weighted = np.asarray(weighted, dtype=float)
    if weighted.ndim != 1 or weighted.size == 0 or not np.all(np.isfinite(weighted)) or np.any(weighted < 0):
        raise MeasurementError("the weighted density must be a non-empty list of values of at least zero")
    offset = _positive("offset", offset)
    return 10 * np.log10(np.mean(weighted) / (2 * (TWO_PI * offset) ** 2))


def fm_dbc(gain, density, offset):
    """Phase noise of a slow current that moves the frequency by gain (Hz/A), in dBc/Hz.

    This is Hajimiri's 1/f^3 term with Gamma_dc/q_max = 2 pi gain.
    """
    gain = np.asarray(gain, dtype=float)
    if not np.all(np.isfinite(gain)) or np.any(gain == 0):
        raise MeasurementError("the frequency gain must be finite and not zero")
    density, offset = _positive("density", density), _positive("offset", offset)
    return 10 * np.log10(gain**2 * density / (2 * offset**2))


def sum_dbc(*levels):
    levels = np.asarray(levels, dtype=float)
    if levels.size == 0 or not np.all(np.isfinite(levels)):
        raise MeasurementError("levels must be finite")
    return float(10 * np.log10(np.sum(10 ** (levels / 10))))


def flicker_corner(white, flicker, offset):
    """Corner (Hz) of a 1/f^3 part that reads flicker dBc/Hz where the 1/f^2 part reads white."""
    white, flicker = float(white), float(flicker)
    if not (np.isfinite(white) and np.isfinite(flicker)):
        raise MeasurementError("levels must be finite")
    return float(_positive("offset", offset) * 10 ** ((flicker - white) / 10))


# ------------------------------------------------------------------ edge jitter

def edge_jitter(freq, density, slew, low, high):
    """rms jitter of an edge: noise voltage at the switching point, integrated over [low, high], over the slew."""
    freq, density = samples(freq, density)
    slew = float(_positive("slew", slew))
    if not 0 < low < high:
        raise MeasurementError("the band must satisfy 0 < low < high")
    if freq[0] > low or freq[-1] < high:
        raise MeasurementError(f"the spectrum spans {freq[0]:.3g} to {freq[-1]:.3g} Hz, not {low:.3g} to {high:.3g}")
    if np.any(density < 0):
        raise MeasurementError("a noise density is negative")
    grid = np.geomspace(low, high, 400)
    power = np.interp(np.log(grid), np.log(freq), density**2)
    return float(np.sqrt(np.trapezoid(power, grid)) / slew)


def slew(time, value, level, rising=True, which=0):
    """Slope (unit/s) at one crossing of level (Python index among the crossings), from a line through four samples."""
    time, value = samples(time, value)
    found = crossings(time, value, level, rising)
    if not -found.size <= which < found.size:
        raise MeasurementError(f"{found.size} {'rising' if rising else 'falling'} crossings of {level:g}, "
                               f"crossing {which} asked for")
    index = int(np.searchsorted(time, found[which]))
    window = slice(max(index - 2, 0), min(index + 2, time.size))
    slope = np.polyfit(time[window], value[window], 1)[0]
    if (slope > 0) != rising:
        raise MeasurementError("the slope at the crossing has the wrong sign")
    return float(abs(slope))
