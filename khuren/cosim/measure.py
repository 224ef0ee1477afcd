# ==============================================================================
# measure.py: figures of the logic bench from cycle traces
# ==============================================================================
import numpy as np


class MeasurementError(ValueError):
    pass


def _flags(name, values):
    values = np.asarray(values)
    if values.ndim != 1 or values.size == 0:
        raise MeasurementError(f"{name} must be a non-empty one-dimensional trace")
    if not np.all(np.isin(values, (0, 1))):
        raise MeasurementError(f"{name} holds a value other than 0 and 1")
    return values.astype(int)


# ------------------------------------------------------------------------------
# Lock time
# ------------------------------------------------------------------------------

def lock_cycle(locked, en):
    """Cycles from the rise of en to the start of the lock held to the end of the trace.

    None when the trace ends unlocked. The trace must hold exactly one rise of en.
    """
    locked, en = _flags("locked", locked), _flags("en", en)
    if locked.size != en.size:
        raise MeasurementError("locked and en traces differ in length")
    rises = np.flatnonzero(np.diff(en) == 1) + 1
    if en[0] == 1 or rises.size != 1 or not np.all(en[rises[0]:] == 1):
        raise MeasurementError("en must rise exactly once and stay high")
    start = int(rises[0])
    if locked[-1] == 0:
        return None
    drops = np.flatnonzero(locked[start:] == 0)
    first = start + (int(drops[-1]) + 1 if drops.size else 0)
    return first - start


def lock_time_us(locked, en, period_s):
    if not period_s > 0:
        raise MeasurementError("the reference period must be positive")
    cycles = lock_cycle(locked, en)
    return None if cycles is None else cycles * period_s * 1e6


# ------------------------------------------------------------------------------
# Step response and bandwidth
# ------------------------------------------------------------------------------

def second_order_step(times, natural_rad, damping):
    """Step response of the type-2 closed loop (2 z wn s + wn^2) / (s^2 + 2 z wn s + wn^2)."""
    from scipy import signal

    system = signal.lti([2 * damping * natural_rad, natural_rad ** 2], [1, 2 * damping * natural_rad, natural_rad ** 2])
    _, response = signal.step(system, T=times)
    return response


def bandwidth_hz(natural_rad, damping):
    """-3 dB bandwidth of the type-2 closed loop."""
    x = 1 + 2 * damping ** 2
    return natural_rad / (2 * np.pi) * np.sqrt(x + np.sqrt(x ** 2 + 1))


def step_fit(response, period_s):
    """Natural frequency (rad/s), damping and bandwidth (Hz) fitted to a unit step response.

    response[0] is the first cycle after the step, normalised so that the
    settled value is 1.
    """
    response = np.asarray(response, dtype=float)
    if response.ndim != 1 or response.size < 16:
        raise MeasurementError("a step response needs at least 16 cycles")
    if not np.all(np.isfinite(response)):
        raise MeasurementError("the step response holds a value that is not finite")
    if not period_s > 0:
        raise MeasurementError("the reference period must be positive")
    tail = response[-max(4, response.size // 8):]
    if abs(np.mean(tail) - 1) > 0.25 or abs(response[0]) > 0.6:
        raise MeasurementError("the trace does not rise from near 0 to settle near 1, so it is no unit step")

    # imported here because it costs seconds at every simulator start
    from scipy import optimize

    times = (np.arange(response.size) + 1) * period_s

    def residual(x):
        return second_order_step(times, np.exp(x[0]), np.exp(x[1])) - response

    best = None
    for natural in (0.3, 1.0, 3.0):
        for damping in (0.5, 1.0, 2.0):
            guess = [np.log(2 * np.pi * natural * 1e6), np.log(damping)]
            fit = optimize.least_squares(residual, guess, method="lm")
            if best is None or fit.cost < best.cost:
                best = fit
    natural, damping = np.exp(best.x)
    rms = float(np.sqrt(np.mean(best.fun ** 2)))
    return {"natural_rad": float(natural), "damping": float(damping),
            "bandwidth_hz": float(bandwidth_hz(natural, damping)), "rms": rms}


def mean_step_response(offsets, steps, before, after):
    """Average unit response of the divided edge to a series of reference steps.

    offsets holds the divided-edge offset (s) each cycle, steps maps the cycle
    of each step to its size (s). Each response is taken relative to the mean
    offset over the before cycles ahead of its step.
    """
    offsets = np.asarray(offsets, dtype=float)
    if offsets.ndim != 1 or not np.all(np.isfinite(offsets)):
        raise MeasurementError("offsets must be a finite one-dimensional trace")
    if not steps:
        raise MeasurementError("no steps given")
    responses = []
    for cycle, size in steps.items():
        if size == 0:
            raise MeasurementError("a step of zero size has no unit response")
        if cycle - before < 0 or cycle + after > offsets.size:
            raise MeasurementError(f"step at cycle {cycle} lacks {before} cycles before or {after} after")
        base = offsets[cycle - before:cycle].mean()
        responses.append((offsets[cycle:cycle + after] - base) / size)
    return np.mean(responses, axis=0)


def predicted_bandwidth(alpha, rho, period_s):
    """Bandwidth (Hz) of the continuous approximation with loop gains alpha and rho a cycle."""
    if not (alpha > 0 and rho > 0 and period_s > 0):
        raise MeasurementError("alpha, rho and the period must be positive")
    natural = np.sqrt(rho) / period_s
    damping = alpha / (2 * np.sqrt(rho))
    return float(bandwidth_hz(natural, damping)), float(natural), float(damping)


# ------------------------------------------------------------------------------
# Counts and dither
# ------------------------------------------------------------------------------

def worst_count_error(read, true):
    """Largest count error by size, with its sign and index."""
    read = np.asarray(read, dtype=float)
    true = np.asarray(true, dtype=float)
    if read.shape != true.shape or read.ndim != 1 or read.size == 0:
        raise MeasurementError("read and true counts must be equal non-empty lists")
    if not (np.all(np.isfinite(read)) and np.all(np.isfinite(true))):
        raise MeasurementError("a count is not finite")
    error = read - true
    index = int(np.argmax(np.abs(error)))
    return float(error[index]), index


def count_errors(counts, shift_times_ps, sample_times_ps, delay_ps, modulus=8192):
    """Error of each frequency count against the DCO/4 edges before its sample time.

    counts[k] is the counter's value from the sample at sample_times_ps[k],
    and an edge at t reaches the logic at t + delay_ps. Counts and edges are
    both taken relative to the first sample, modulo the counter's range.
    """
    counts = np.asarray(counts)
    shifts = np.asarray(shift_times_ps, dtype=float)
    samples = np.asarray(sample_times_ps, dtype=float)
    if counts.ndim != 1 or counts.shape != samples.shape or counts.size < 2:
        raise MeasurementError("counts and sample times must be equal traces of two samples or more")
    if np.any(np.diff(samples) <= 0) or np.any(np.diff(shifts) < 0):
        raise MeasurementError("sample and edge times must rise")
    if np.any(counts < 0) or np.any(counts >= modulus) or not np.all(counts == np.round(counts)):
        raise MeasurementError(f"a count is not a whole number from 0 to {modulus - 1}")
    true = np.searchsorted(shifts + delay_ps, samples, side="left")
    if np.diff(true).max() >= modulus // 2:
        raise MeasurementError("samples lie too far apart for the counter's range")
    read = (counts.astype(int) - int(counts[0])) % modulus
    expected = true - true[0]
    return (read - expected + modulus // 2) % modulus - modulus // 2


def ramp_summary(locked, lost_lock, coarse):
    """Lock held, loss of lock seen and band hops over a ramp trace."""
    locked, lost_lock = _flags("locked", locked), _flags("lost_lock", lost_lock)
    coarse = np.asarray(coarse)
    if coarse.shape != locked.shape or lost_lock.shape != locked.shape:
        raise MeasurementError("ramp traces differ in length")
    if np.any(coarse < 0) or np.any(coarse > 63):
        raise MeasurementError("a coarse code lies outside 0 to 63")
    return {"held_lock": bool(locked.all()), "lost_lock_seen": bool(lost_lock.any()),
            "hops": int(np.count_nonzero(np.diff(coarse))), "unlocked_cycles": int(np.count_nonzero(locked == 0))}


def hop_excursions(offsets, hops, settled, window):
    """Largest departure of the divided-edge offset from its settled value after each hop.

    The settled value of a hop at index k is the mean offset over the settled
    cycles before k, and the departure is taken over the window cycles from k.
    """
    offsets = np.asarray(offsets, dtype=float)
    if offsets.ndim != 1 or not np.all(np.isfinite(offsets)):
        raise MeasurementError("the offsets must be one finite trace")
    if settled < 1 or window < 1:
        raise MeasurementError("the settled and window lengths must be positive")
    result = []
    for hop in hops:
        hop = int(hop)
        if hop < settled or hop + window > offsets.size:
            raise MeasurementError(f"hop at {hop} lacks {settled} cycles before it or {window} after it")
        centre = offsets[hop - settled:hop].mean()
        result.append(float(np.max(np.abs(offsets[hop:hop + window] - centre))))
    return np.array(result)


def dither_means(errors, dither):
    """Mean of e over the whole trace and for each dither code."""
    errors = np.asarray(errors, dtype=float)
    dither = np.asarray(dither)
    if errors.shape != dither.shape or errors.ndim != 1 or errors.size < 8:
        raise MeasurementError("errors and dither codes must be equal traces of 8 cycles or more")
    if not np.all(np.isin(dither, np.arange(8))):
        raise MeasurementError("a dither code lies outside 0 to 7")
    means = {int(code): float(errors[dither == code].mean()) for code in np.unique(dither)}
    return float(errors.mean()), means


# ------------------------------------------------------------------------------
# Plant truths
# ------------------------------------------------------------------------------

def true_gain(params, coarse, fine, offsets=(8, 16), temp=None):
    """Plant gain g (TDC steps per fine LSB and cycle) over the fine codes NORM moves to."""
    if not 0 <= fine <= 127:
        raise MeasurementError(f"fine code {fine} is outside 0 to 127")
    step = float(np.mean(np.diff(params.tdc_edges)))
    period = 1 / params.f_ref
    sign = 1 if fine < 64 else -1
    low, high = fine + sign * offsets[0], fine + sign * offsets[1]
    if not (0 <= low <= 127 and 0 <= high <= 127):
        raise MeasurementError(f"fine code {fine} leaves no room for offsets {offsets}")
    f0 = params.frequency(coarse, fine, temp)
    slope = (params.frequency(coarse, high, temp) - params.frequency(coarse, low, temp)) / (high - low)
    return abs(slope) * period / f0 / step


def true_band_step(params, coarse, fine, direction, temp=None):
    """Fine-code move (LSB) that keeps the frequency after a coarse step by direction (+1 or -1).

    The move is counted in LSB of the neighbouring band, whose fine code may
    then lie beyond a rail.
    """
    if direction not in (-1, 1):
        raise MeasurementError("direction must be +1 or -1")
    neighbour = coarse + direction
    if not 0 <= neighbour <= 63:
        raise MeasurementError(f"coarse code {coarse} has no neighbour in direction {direction}")
    lsb = (params.frequency(neighbour, 127, temp) - params.frequency(neighbour, 0, temp)) / 127
    return (params.frequency(coarse, fine, temp) - params.frequency(neighbour, fine, temp)) / lsb
