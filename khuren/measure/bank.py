# ==============================================================================
# bank.py: differential admittance, Q and loss of tuning banks
# ==============================================================================
import math
import re

import numpy as np

from .edges import MeasurementError

_NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
_ROW = re.compile(rf"^row\s+(?P<code>{_NUMBER})((?:\s+{_NUMBER}){{4}})\s*$")


# ------------------------------------------------------------------ admittance

def admittance(current_p, current_n, drive=1.0):
    """Differential admittance from the branch currents of the two port sources.

    ngspice gives a source's current flowing into its plus node through the
    source, so the current into the bank is the negative of it. The sources
    drive the two sides in antiphase with drive volts between them.
    """
    if not drive:
        raise MeasurementError("the differential drive is zero")
    current = -(np.asarray(current_p, dtype=complex) - np.asarray(current_n, dtype=complex)) / 2
    return current / drive


def quality(y):
    """Im(Y) over Re(Y), as a parallel RC sees it."""
    y = np.asarray(y, dtype=complex)
    if np.any(y.real <= 0):
        raise MeasurementError("the admittance has no positive real part")
    return y.imag / y.real


def parallel_resistance(y):
    y = np.asarray(y, dtype=complex)
    if np.any(y.real <= 0):
        raise MeasurementError("the admittance has no positive real part")
    return 1 / y.real


def capacitance(y, frequency):
    return np.asarray(y, dtype=complex).imag / (2 * math.pi * frequency)


# ------------------------------------------------------------------ worst code

def worst(values):
    """Smallest value and its code, from a table by code."""
    if not values:
        raise MeasurementError("no codes to pick the worst from")
    bad = [code for code, value in values.items() if not math.isfinite(value)]
    if bad:
        raise MeasurementError(f"code {bad[0]} holds a value that is not finite")
    code = min(values, key=lambda key: (values[key], key))
    return code, values[code]


# ------------------------------------------------------------------ ngspice rows

def rows(log, codes):
    """Port currents by code from 'row CODE IP_RE IP_IM IN_RE IN_IM' lines."""
    table = {}
    for line in log.splitlines():
        if not line.startswith("row"):
            continue
        match = _ROW.match(line.strip())
        if not match:
            raise MeasurementError(f"garbled row: {line.strip()!r}")
        code = float(match["code"])
        if code != int(code) or int(code) in table:
            raise MeasurementError(f"row of code {match['code']} is not a new whole code")
        numbers = [float(field) for field in match.group(2).split()]
        if not all(math.isfinite(number) for number in numbers):
            raise MeasurementError(f"row of code {int(code)} holds a value that is not finite")
        table[int(code)] = (complex(numbers[0], numbers[1]), complex(numbers[2], numbers[3]))
    missing = [code for code in codes if code not in table]
    if missing:
        raise MeasurementError(f"{len(missing)} codes have no row, the first is {missing[0]}")
    extra = sorted(set(table) - set(codes))
    if extra:
        raise MeasurementError(f"row of code {extra[0]} was not asked for")
    return table
