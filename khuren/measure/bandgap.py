# ==============================================================================
# bandgap.py: operating-point checks and mismatch statistics
# ==============================================================================
import re

import numpy as np

from .edges import MeasurementError

_RETRY = re.compile(r"gmin stepping|source stepping|transient op", re.I)


def first_attempt(log):
    """Raise unless every operating point of the log converged without stepping."""
    if not isinstance(log, str) or not log.strip():
        raise MeasurementError("no ngspice log to check")
    found = [line.strip() for line in log.splitlines() if _RETRY.search(line)]
    if found:
        raise MeasurementError(f"the operating point needed a retry: {found[0]}")


def spread(values, nominal):
    """Mean, sample standard deviation and worst |v / nominal - 1| in percent of a set of levels."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < 2:
        raise MeasurementError("a spread needs two samples or more")
    if not np.all(np.isfinite(values)):
        raise MeasurementError("a sample is not finite")
    if nominal <= 0:
        raise MeasurementError("the nominal level must be positive")
    worst = float(np.max(np.abs(values / nominal - 1)) * 100)
    return float(np.mean(values)), float(np.std(values, ddof=1)), worst

