# ==============================================================================
# delay.py: propagation delay and slew of kit inverters and buffers
# ==============================================================================
import numpy as np

from khuren import spice
from khuren.sizing.common import CORNERS, TableError, column, read_columns, write_table

NAME = "delay"
CELLS = ("sg13g2_inv_1", "sg13g2_inv_2", "sg13g2_inv_4", "sg13g2_buf_1", "sg13g2_buf_2", "sg13g2_buf_4",
         "sg13g2_buf_8", "sg13g2_buf_16")
LOADS = (2, 5, 10, 20, 50, 100, 200)
EDGE = 50e-12
RISE_AT = 0.5e-9
FALL_AT = 6.5e-9
STOP = 12.5e-9
MAX_STEP = 1e-12
HEADER = ("corner", "cell", "load_ff", "rise_delay_ps", "fall_delay_ps", "rise_slew_ps", "fall_slew_ps")
NOTE = ("rise and fall name the output edge, delays 50 % to 50 %, slews 20 % to 80 %, "
        f"input a linear ramp of {EDGE * 1e12:g} ps from 20 % to 80 % driven by an ideal source, "
        "load a lumped capacitor to vss, vdd from the corner")


# ------------------------------------------------------------------------------
# Measurements
# ------------------------------------------------------------------------------

def crossings(time, wave, level, rising):
    """Every time the wave crosses level in the given direction, linearly interpolated."""
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    if time.shape != wave.shape or time.ndim != 1 or time.size < 2:
        raise TableError("a waveform needs equal time and value vectors of two points or more")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(wave))):
        raise TableError("a waveform holds a value that is not finite")
    if np.any(np.diff(time) < 0):
        raise TableError("time must not run backwards")

    above = wave >= level
    edges = np.flatnonzero(above[1:] & ~above[:-1]) if rising else np.flatnonzero(~above[1:] & above[:-1])
    start, end = wave[edges], wave[edges + 1]
    return time[edges] + (level - start) / (end - start) * (time[edges + 1] - time[edges])


def crossing(time, wave, level, rising, after=-np.inf):
    """First crossing after the given time."""
    found = crossings(time, wave, level, rising)
    found = found[found > after]
    if found.size == 0:
        raise TableError(f"no {'rising' if rising else 'falling'} crossing of {level:g} after {after:g}")
    return found[0]


def last_crossing(time, wave, level, rising, before):
    found = crossings(time, wave, level, rising)
    found = found[found <= before]
    if found.size == 0:
        raise TableError(f"no {'rising' if rising else 'falling'} crossing of {level:g} before {before:g}")
    return found[-1]


def edge_timing(time, input_wave, output_wave, vdd, inverting):
    """Delays and slews of both output edges, for an input that rises first and then falls."""
    if not vdd > 0:
        raise TableError("vdd must be positive")
    half, low, high = 0.5 * vdd, 0.2 * vdd, 0.8 * vdd
    input_rise = crossing(time, input_wave, half, True)
    input_fall = crossing(time, input_wave, half, False, input_rise)

    timing = {}
    for output_rising, cause in ((True, input_fall if inverting else input_rise),
                                 (False, input_rise if inverting else input_fall)):
        middle = crossing(time, output_wave, half, output_rising, cause)
        first, second = (low, high) if output_rising else (high, low)
        slew = crossing(time, output_wave, second, output_rising, middle) - \
            last_crossing(time, output_wave, first, output_rising, middle)
        edge = "rise" if output_rising else "fall"
        timing[f"{edge}_delay"] = middle - cause
        timing[f"{edge}_slew"] = slew
    return timing


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def deck(cell, corner):
    vdd = spice.corner(corner)["vdd"]
    ramp = EDGE / 0.6
    stdcells = f"{spice.pdk_root()}/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    points = [(0, 0), (RISE_AT, 0), (RISE_AT + ramp, vdd), (FALL_AT, vdd), (FALL_AT + ramp, 0), (STOP, 0)]
    lines = [f"* delay of {cell} at {corner}", spice.header(corner).rstrip(), f".include {stdcells}",
             "vsupply vdd 0 {vdd}",
             "vin a 0 pwl(" + " ".join(f"{moment:.6g} {level:.6g}" for moment, level in points) + ")"]

    # The kit scales cparasitic by cap_cpara at the corners, so the value is divided back to keep every load exact.
    for index, load in enumerate(LOADS, 1):
        lines += [f"x{index} y{index} a vdd 0 {cell}", f"xc{index} y{index} 0 cparasitic c={{{load}f/cap_cpara}}"]

    outputs = " ".join(f"v(y{index})" for index in range(1, len(LOADS) + 1))
    lines += [".options method=trap", ".control", f"tran 1p {STOP:g} 0 {MAX_STEP:g}",
              "set wr_singlescale", "set wr_vecnames", f"wrdata delay.txt v(a) {outputs}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def jobs():
    return [(NAME, f"{cell}_{corner}", deck(cell, corner)) for cell in CELLS for corner in CORNERS]


# ------------------------------------------------------------------------------
# Table
# ------------------------------------------------------------------------------

def rows(cell, corner, columns):
    vdd = spice.corner(corner)["vdd"]
    time = column(columns, "time")
    input_wave = column(columns, "v(a)")
    inverting = "_inv_" in cell

    table = []
    for index, load in enumerate(LOADS, 1):
        output_wave = column(columns, f"v(y{index})")

        # Each edge must settle before the next one starts, or the delays would depend on the last.
        before = output_wave[time < FALL_AT][-1]
        expected = 0 if inverting else vdd
        if abs(before - expected) > 0.01 * vdd or abs(output_wave[-1] - (vdd - expected)) > 0.01 * vdd:
            raise TableError(f"{cell} {corner} {load} fF: the output does not settle between edges")

        timing = edge_timing(time, input_wave, output_wave, vdd, inverting)
        table.append((corner, cell, load, timing["rise_delay"] * 1e12, timing["fall_delay"] * 1e12,
                      timing["rise_slew"] * 1e12, timing["fall_slew"] * 1e12))
    return table


def build(results):
    table = []
    for cell in CELLS:
        for corner in CORNERS:
            table += rows(cell, corner, read_columns(results[f"{cell}_{corner}"] / "delay.txt"))
    return [write_table("delay_stdcell.csv", NAME, HEADER, table, NOTE)]
