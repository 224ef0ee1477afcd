# ==============================================================================
# tdc.py: TDC step and DNL from a delay sweep
# ==============================================================================
import numpy as np

CODES = 8


def thresholds(delay, code):
    """Delay at which the code first reaches 1, 2 ... 8, as midpoints between sweep samples."""
    delay = np.asarray(delay, dtype=float)
    code = np.asarray(code, dtype=float)
    if delay.ndim != 1 or delay.shape != code.shape or len(delay) < 2:
        raise ValueError("delay and code must be equal-length 1-D sequences")
    if not (np.all(np.isfinite(delay)) and np.all(np.isfinite(code))):
        raise ValueError("delay or code holds a non-finite value")
    if np.any(code != np.round(code)) or code.min() < 0 or code.max() > CODES:
        raise ValueError(f"codes must be whole numbers from 0 to {CODES}")

    order = np.argsort(delay, kind="stable")
    delay, code = delay[order], code[order].astype(int)
    if np.any(np.diff(delay) == 0):
        raise ValueError("two samples share one delay")
    if np.any(np.diff(code) < 0):
        raise ValueError("code falls as the delay grows (swapped sign or a bubble)")
    if code[0] != 0 or code[-1] != CODES:
        raise ValueError(f"the sweep must run from code 0 to code {CODES}")

    edges = []
    for level in range(1, CODES + 1):
        first = np.argmax(code >= level)
        edges.append(0.5 * (delay[first - 1] + delay[first]))
    return np.array(edges)


def transfer(delay, code):
    """Step, DNL of codes 1 to 7 and the centre of code 4, in the unit of the delay."""
    edges = thresholds(delay, code)
    widths = np.diff(edges)
    step = (edges[-1] - edges[0]) / len(widths)
    if step <= 0:
        raise ValueError("codes 1 to 7 have no width")
    return {"step": step, "dnl": widths / step - 1, "centre": 0.5 * (edges[3] + edges[4]), "edges": edges}


def step_and_dnl(delay, code):
    """Step and worst absolute DNL over codes 1 to 7."""
    result = transfer(delay, code)
    return result["step"], float(np.max(np.abs(result["dnl"])))


def _samples(delay, flags):
    delay = np.asarray(delay, dtype=float)
    flags = [np.asarray(flag) for flag in flags]
    if delay.ndim != 1 or len(delay) < 2 or any(flag.shape != delay.shape for flag in flags):
        raise ValueError("delay and outputs must be equal-length 1-D sequences")
    if not np.all(np.isfinite(delay)):
        raise ValueError("delay holds a non-finite value")
    return delay, flags


def flag_edge(delay, flag, asserted_below):
    """Delay that separates the samples with the flag asserted from those without."""
    delay, (flag,) = _samples(delay, [flag])
    if not np.all((flag == 0) | (flag == 1)):
        raise ValueError("a flag must be 0 or 1")
    on, off = delay[flag == 1], delay[flag == 0]
    if not len(on) or not len(off):
        raise ValueError("the sweep must show the flag both asserted and not")
    if asserted_below:
        low, high = on.max(), off.min()
    else:
        low, high = off.max(), on.min()
    if low >= high:
        raise ValueError("the flag changes more than once along the sweep")
    return 0.5 * (low + high)


def brackets(delay, code, early, late):
    """Largest delay below and smallest delay above each code edge 1 to 8, then early and late."""
    delay, (code, early, late) = _samples(delay, [code, early, late])
    found = []
    for level in range(1, CODES + 1):
        below, above = delay[code < level], delay[code >= level]
        found.append((below.max() if len(below) else -np.inf, above.min() if len(above) else np.inf))
    for flag, asserted_below in ((early, True), (late, False)):
        on, off = delay[flag == 1], delay[flag == 0]
        low_side, high_side = (on, off) if asserted_below else (off, on)
        found.append((low_side.max() if len(low_side) else -np.inf, high_side.min() if len(high_side) else np.inf))
    for low, high in found:
        if low >= high:
            raise ValueError("an output changes more than once along the sweep")
    return found


def midpoints(delay, code, early, late, resolution, flag_resolution):
    """Next delays of a bisection: the middle of every bracket still wider than its resolution."""
    found = brackets(delay, code, early, late)
    wanted = []
    for index, (low, high) in enumerate(found):
        limit = resolution if index < CODES else flag_resolution
        if np.isfinite(low) and np.isfinite(high) and high - low > limit:
            wanted.append(0.5 * (low + high))
    return wanted


def dither(delays, step):
    """Span in TDC steps and worst DNL of the delays at dither codes 0 to 7."""
    delays = np.asarray(delays, dtype=float)
    if delays.shape != (CODES,) or not np.all(np.isfinite(delays)):
        raise ValueError(f"the dither needs {CODES} finite delays, codes 0 to {CODES - 1}")
    if not (np.isfinite(step) and step > 0):
        raise ValueError("the TDC step must be positive")
    lsb = (delays[-1] - delays[0]) / (CODES - 1)
    if lsb <= 0:
        raise ValueError("the delay must rise from code 0 to code 7")
    span = CODES * lsb
    return {"lsb": lsb, "span": span, "span_steps": span / step,
            "dnl": float(np.max(np.abs(np.diff(delays) / lsb - 1)))}


def stage_jitter(freq, total, slew, before=None, gain=None):
    """Jitter of one stage, an estimate: its own output noise over the slew at its output.

    The stage's own noise is what remains of the total once the noise of the
    stage before it, carried through this stage's gain, is taken away.
    """
    freq = np.asarray(freq, dtype=float)
    parts = [np.asarray(total, dtype=float)]
    if before is not None or gain is not None:
        parts += [np.asarray(before, dtype=float), np.asarray(gain, dtype=float)]
    if freq.ndim != 1 or len(freq) < 2 or any(part.shape != freq.shape for part in parts):
        raise ValueError("spectra must be equal-length 1-D sequences")
    if not all(np.all(np.isfinite(part)) for part in [freq, *parts]) or np.any(np.diff(freq) <= 0):
        raise ValueError("spectra must be finite, with rising frequency")
    if not (np.isfinite(slew) and slew > 0):
        raise ValueError("the slew must be positive")
    power = parts[0] ** 2
    if len(parts) == 3:
        power = power - (parts[2] * parts[1]) ** 2
    return np.sqrt(max(np.trapezoid(power, freq), 0.0)) / slew
