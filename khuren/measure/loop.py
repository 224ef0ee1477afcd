# ==============================================================================
# loop.py: lock, count and correction figures of a loop run
# ==============================================================================
import numpy as np

from .edges import MeasurementError


def edge_offsets(reference, divided):
    """Divided-edge time minus the nearest reference-edge time, one per divided edge."""
    reference = np.asarray(reference, dtype=float)
    divided = np.asarray(divided, dtype=float)
    if reference.size < 2 or divided.size < 1:
        raise MeasurementError("too few edges to pair")
    if np.any(np.diff(reference) <= 0) or np.any(np.diff(divided) <= 0):
        raise MeasurementError("edge times must rise strictly")
    place = np.clip(np.searchsorted(reference, divided), 1, reference.size - 1)
    before, after = reference[place - 1], reference[place]
    nearest = np.where(divided - before <= after - divided, before, after)
    return divided - nearest


def lock_error(offsets, cycles=32):
    """Largest deviation of the edge offset from its median over the last cycles."""
    offsets = np.asarray(offsets, dtype=float)
    if offsets.size < cycles:
        raise MeasurementError(f"{offsets.size} edge offsets, fewer than the {cycles} cycles judged")
    tail = offsets[-cycles:]
    return float(np.max(np.abs(tail - np.median(tail))))


def count_error(oscillator, divided, ratio=32):
    """Largest departure from ratio oscillator edges between successive divided edges."""
    oscillator = np.asarray(oscillator, dtype=float)
    divided = np.asarray(divided, dtype=float)
    if divided.size < 2:
        raise MeasurementError("fewer than two divided edges")
    if oscillator.size < ratio:
        raise MeasurementError("fewer oscillator edges than one divided cycle holds")
    counts = np.diff(np.searchsorted(oscillator, divided))
    return int(np.max(np.abs(counts - ratio)))


def code_move(codes, index, before=8):
    """Code at index less the median of the codes in the cycles before it."""
    codes = np.asarray(codes, dtype=float)
    if codes.ndim != 1 or not 0 < before <= index < codes.size:
        raise MeasurementError("too few code samples around the step")
    return float(codes[index] - np.median(codes[index - before:index]))


def correction_sign(code_move, hertz_per_code, wanted_hertz):
    """1 when the code move shifts the oscillator in the wanted direction, else 0."""
    if code_move == 0 or hertz_per_code == 0 or wanted_hertz == 0:
        raise MeasurementError("a sign of zero can't be judged")
    return int(np.sign(code_move) * np.sign(hertz_per_code) == np.sign(wanted_hertz))


def mean_power(time, currents, volts):
    """Mean power in watts of supplies given as (current samples, volts) pairs."""
    time = np.asarray(time, dtype=float)
    if len(currents) != len(volts) or not currents:
        raise MeasurementError("each supply needs one current and one voltage")
    span = time[-1] - time[0]
    if span <= 0:
        raise MeasurementError("the power window is empty")
    total = 0.0
    for current, level in zip(currents, volts):
        current = np.asarray(current, dtype=float)
        if current.shape != time.shape or not np.all(np.isfinite(current)):
            raise MeasurementError("a supply current is malformed")
        total += level * np.trapezoid(current, time) / span
    return float(total)


def total_power_mw(transistor_mw, logic_mw):
    """Power of the IP from the transistor loop's supplies and the routed logic's estimate, both in mW."""
    parts = (transistor_mw, logic_mw)
    if not all(isinstance(part, (int, float)) and not isinstance(part, bool) and np.isfinite(part) and part > 0
               for part in parts):
        raise MeasurementError(f"power parts {parts} must be positive numbers")
    return float(transistor_mw + logic_mw)


def sample_code(time, bits, at, threshold):
    """Binary code read from bit waveforms (LSB first) at the given times."""
    time = np.asarray(time, dtype=float)
    at = np.asarray(at, dtype=float)
    if not bits or np.any(at < time[0]) or np.any(at > time[-1]):
        raise MeasurementError("code sampled outside the waveform or with no bits")
    code = np.zeros(at.shape, dtype=int)
    for weight, bit in enumerate(bits):
        bit = np.asarray(bit, dtype=float)
        if bit.shape != time.shape:
            raise MeasurementError("a code bit is malformed")
        code += (np.interp(at, time, bit) > threshold).astype(int) << weight
    return code
