# ==============================================================================
# hbt.py: npn13G2 bias table against collector current
# ==============================================================================
import numpy as np

from khuren import spice
from khuren.sizing.common import CORNERS, TableError, column, read_columns, write_table

NAME = "npn13g2"
VCE = 1.0
CURRENTS = np.logspace(-5, -2, 31)
SWEEP = (0.55, 1.30, 0.002)
AC_BIAS = np.round(np.arange(0.60, 1.30 + 1e-9, 0.01), 3)
FREQUENCY = 1e9
HEADER = ("corner", "ic_ua", "vbe_v", "gm_ms", "beta", "ft_ghz")
NOTE = (f"npn13G2 Nx=1, VCE = {VCE} V held by a source, emitter and substrate at 0 V, self-heating on, "
        f"ft = f / Im(1/h21) at f = {FREQUENCY / 1e9:g} GHz, empty where the corner cannot reach IC")


# ------------------------------------------------------------------------------
# Measurements
# ------------------------------------------------------------------------------

def transit_frequency(frequency, h21):
    """Single-pole ft from the short-circuit current gain, f / Im(1/h21).

    This holds below and above the beta corner alike, unlike f * |h21|."""
    h21 = np.asarray(h21, dtype=complex)
    if not np.all(np.isfinite(h21)) or np.any(h21 == 0):
        raise TableError("h21 must be finite and nonzero")
    reciprocal = np.imag(1 / h21)
    if np.any(reciprocal <= 0):
        raise TableError("h21 lags by no phase, so ft is undefined")
    return frequency / reciprocal


def at_currents(current, value, targets):
    """Interpolate value against log current at the target currents, NaN beyond the swept range."""
    current = np.asarray(current, dtype=float)
    value = np.asarray(value, dtype=float)
    if current.shape != value.shape or current.size < 2:
        raise TableError("current and value must be equal vectors of two points or more")
    if not (np.all(np.isfinite(current)) and np.all(np.isfinite(value))):
        raise TableError("a bias curve holds a value that is not finite")
    if np.any(current <= 0) or np.any(np.diff(current) <= 0):
        raise TableError("collector current must be positive and rise along the sweep")
    return np.interp(np.log(targets), np.log(current), value, left=np.nan, right=np.nan)


def rising_part(current):
    """Length of the leading stretch where the current keeps rising."""
    steps = np.diff(current) > 0
    return len(current) if steps.all() else int(np.argmin(steps)) + 1


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def deck(corner):
    lines = [f"* npn13G2 bias and ft at {corner}", spice.header(corner).rstrip(),
             "xq0 c0 b0 0 0 npn13G2 Nx=1", f"vc0 c0 0 {VCE}", "vb0 b0 0 0"]

    # One device a bias point, so a single .ac covers every point.
    for index, vbe in enumerate(AC_BIAS, 1):
        lines += [f"xq{index} c{index} b{index} 0 0 npn13G2 Nx=1",
                  f"vc{index} c{index} 0 {VCE}", f"vb{index} b{index} 0 dc {vbe} ac 1"]

    currents = " ".join(f"i(vc{index}) i(vb{index})" for index in range(1, len(AC_BIAS) + 1))
    start, stop, step = SWEEP
    lines += [".control", "set wr_singlescale", "set wr_vecnames",
              f"dc vb0 {start} {stop} {step}", "wrdata dc.txt i(vc0) i(vb0)",
              "op", f"wrdata op.txt {' '.join(f'i(vc{index})' for index in range(1, len(AC_BIAS) + 1))}",
              f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}", f"wrdata ac.txt {currents}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def jobs():
    return [(NAME, corner, deck(corner)) for corner in CORNERS]


# ------------------------------------------------------------------------------
# Table
# ------------------------------------------------------------------------------

def rows(corner, dc, ac, op):
    vbe = column(dc, "v-sweep")
    ic = -column(dc, "i(vc0)")
    ib = -column(dc, "i(vb0)")
    gm = np.gradient(ic, vbe, edge_order=2)

    # Heavy injection flattens IC at the slow corner, so only the rising part is used.
    start = int(np.argmax(ic > 0))
    end = rising_part(ic[start:]) + start
    vbe, ic, ib, gm = vbe[start:end], ic[start:end], ib[start:end], gm[start:end]

    h21 = np.array([column(ac, f"i(vc{index})")[0] / column(ac, f"i(vb{index})")[0]
                    for index in range(1, len(AC_BIAS) + 1)])
    ft = transit_frequency(FREQUENCY, h21)
    ic_ac = np.interp(AC_BIAS, vbe, ic, left=np.nan, right=np.nan)
    keep = np.isfinite(ic_ac)

    # The many-device operating point needs gmin and source stepping, so it is checked against the sweep.
    ic_op = np.array([-column(op, f"i(vc{index})")[0] for index in range(1, len(AC_BIAS) + 1)])
    if np.max(np.abs(ic_op[keep] / ic_ac[keep] - 1)) > 0.01:
        raise TableError(f"{corner}: the AC bias points disagree with the DC sweep")
    keep[keep] = np.arange(keep.sum()) < rising_part(ic_ac[keep])

    table = []
    for target, vbe_at, gm_at, beta_at, ft_at in zip(
            CURRENTS, at_currents(ic, vbe, CURRENTS), at_currents(ic, gm, CURRENTS),
            at_currents(ic, ic / ib, CURRENTS), at_currents(ic_ac[keep], ft[keep], CURRENTS)):
        table.append((corner, target * 1e6, vbe_at, gm_at * 1e3, beta_at, ft_at / 1e9))
    return table


def build(results):
    table = []
    for corner in CORNERS:
        folder = results[corner]
        table += rows(corner, *(read_columns(folder / f"{kind}.txt") for kind in ("dc", "ac", "op")))
    return [write_table("npn13g2.csv", NAME, HEADER, table, NOTE)]
