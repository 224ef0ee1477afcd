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
