# ==============================================================================
# varactor.py: sg13_lv_nmos rfmode=1 as an inversion-mode varactor
# ==============================================================================
import numpy as np

from khuren import spice
from khuren.sizing.common import CORNERS, TableError, column, read_columns, write_table

NAME = "varactor"
LENGTHS = (0.13, 0.5, 1.0)
WIDTHS = (1.0, 4.0)
VOLTAGES = np.round(np.arange(-1.2, 1.2 + 1e-9, 0.05), 3)
FREQUENCY = 4e9
HEADER = ("corner", "w_um", "l_um", "vgc_v", "c_ff_per_um2", "c_sd_ff_per_um2", "q")
NOTE = ("sg13_lv_nmos rfmode=1 ng = 1, source, drain and bulk at 0 V DC, vgc_v is the gate voltage, "
        "c is the whole gate capacitance and c_sd its part to source and drain, per um2 of drawn W*L, "
        "rfmode=1 widens the charge by a fixed 0.48 um a device (dwq), so the values fall with W, "
        f"c and q at {FREQUENCY / 1e9:g} GHz, q empty where the model has no loss")


# ------------------------------------------------------------------------------
# Measurements
# ------------------------------------------------------------------------------

def capacitance(frequency, admittance):
    admittance = np.asarray(admittance, dtype=complex)
    if not frequency > 0:
        raise TableError("frequency must be positive")
    if not np.all(np.isfinite(admittance)):
        raise TableError("an admittance is not finite")
    return np.imag(admittance) / (2 * np.pi * frequency)


def quality(admittance):
    """Q of a capacitive admittance, NaN where it has no real part."""
    admittance = np.asarray(admittance, dtype=complex)
    if not np.all(np.isfinite(admittance)):
        raise TableError("an admittance is not finite")
    if np.any(np.imag(admittance) <= 0):
        raise TableError("the admittance is not capacitive")
    real = np.real(admittance)
    with np.errstate(divide="ignore", invalid="ignore"):
        return np.where(real > 0, np.imag(admittance) / real, np.nan)


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def name(*indices):
    return "_".join(str(index) for index in indices)


def points():
    for width_index, width in enumerate(WIDTHS):
        for length_index, length in enumerate(LENGTHS):
            for voltage_index, voltage in enumerate(VOLTAGES):
                yield name(width_index, length_index, voltage_index), width, length, voltage


def deck(corner):
    lines = [f"* lv_nmos varactor at {corner}", spice.header(corner).rstrip()]

    # One device a bias point, so a single .ac covers the whole C-V curve.
    for tag, width, length, voltage in points():
        diffusion = 0.34 * width
        perimeter = 2 * (width + 0.34)
        lines += [f"vg{tag} g{tag} 0 dc {voltage} ac 1", f"vs{tag} s{tag} 0 0",
                  f"xm{tag} s{tag} g{tag} s{tag} 0 sg13_lv_nmos w={width}u l={length}u ng=1 rfmode=1 "
                  f"as={diffusion:g}p ad={diffusion:g}p ps={perimeter:g}u pd={perimeter:g}u"]

    currents = " ".join(f"i(vg{tag}) i(vs{tag})" for tag, _, _, _ in points())
    lines += [".control", "set wr_singlescale", "set wr_vecnames", f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}",
              f"wrdata varactor.txt {currents}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def jobs():
    return [(NAME, corner, deck(corner)) for corner in CORNERS]


# ------------------------------------------------------------------------------
# Table
# ------------------------------------------------------------------------------

def rows(corner, columns):
    table = []
    for tag, width, length, voltage in points():
        area = width * length

        # A source's current flows into its positive node, so the gate admittance is minus the gate current.
        gate = -column(columns, f"i(vg{tag})")[0]
        channel = column(columns, f"i(vs{tag})")[0]
        table.append((corner, width, length, voltage, capacitance(FREQUENCY, gate) * 1e15 / area,
                      capacitance(FREQUENCY, channel) * 1e15 / area, float(quality(gate))))
    return table


def build(results):
    table = []
    for corner in CORNERS:
        table += rows(corner, read_columns(results[corner] / "varactor.txt"))
    return [write_table("varactor_lv_nmos.csv", NAME, HEADER, table, NOTE)]
