# ==============================================================================
# passives.py: cap_cmim, rhigh and rppd unit values
# ==============================================================================
import numpy as np

from khuren import spice
from khuren.sizing.common import CORNERS, TableError, column, read_columns, write_table

NAME = "passives"
FREQUENCY = 1e6
CAPACITORS = ((5, 5), (10, 10), (20, 20), (5, 40))
RESISTORS = {"rhigh": ((1, 5), (1, 20), (2, 5), (2, 20)), "rppd": ((1, 5), (1, 20), (2, 5), (2, 20))}
HEADER = ("corner", "element", "quantity", "value", "unit")
NOTE = (f"small-signal at {FREQUENCY / 1e6:g} MHz and 0 V bias at the corner temperature, "
        "C = area * A + perimeter * P, R = sheet * L / (W + width_bias) + end / W with drawn W and L")


# ------------------------------------------------------------------------------
# Measurements
# ------------------------------------------------------------------------------

def fit_capacitor(widths, lengths, capacitances):
    """Area and perimeter coefficients of C = a * W * L + p * 2 * (W + L)."""
    widths, lengths, capacitances = (np.asarray(values, dtype=float) for values in (widths, lengths, capacitances))
    if not widths.shape == lengths.shape == capacitances.shape:
        raise TableError("widths, lengths and capacitances differ in length")
    if not np.all(np.isfinite(capacitances)) or np.any(widths <= 0) or np.any(lengths <= 0):
        raise TableError("a capacitor geometry or value is not usable")
    shape = np.column_stack([widths * lengths, 2 * (widths + lengths)])
    if np.linalg.matrix_rank(shape) < 2:
        raise TableError("the capacitors must differ in their ratio of perimeter to area")
    (area, perimeter), *_ = np.linalg.lstsq(shape, capacitances, rcond=None)
    return area, perimeter


def fit_resistor(widths, lengths, resistances):
    """Sheet resistance, width bias and end resistance of R = rsh * L / (W + dw) + end / W."""
    widths, lengths, resistances = (np.asarray(values, dtype=float) for values in (widths, lengths, resistances))
    if not widths.shape == lengths.shape == resistances.shape:
        raise TableError("widths, lengths and resistances differ in length")
    if not np.all(np.isfinite(resistances)) or np.any(resistances <= 0):
        raise TableError("a resistance is not positive")

    levels = np.unique(widths)
    if levels.size < 2:
        raise TableError("the resistor fit needs two widths or more")
    squares_per_ohm, ends = [], []
    for width in levels:
        pick = widths == width
        if np.unique(lengths[pick]).size < 2:
            raise TableError(f"the resistor fit needs two lengths at W = {width:g}")
        slope, intercept = np.polyfit(lengths[pick], resistances[pick], 1)
        squares_per_ohm.append(1 / slope)
        ends.append(intercept * width)

    # 1 / slope = (W + dw) / rsh, a line in W.
    gain, offset = np.polyfit(levels, squares_per_ohm, 1)
    sheet = 1 / gain
    return sheet, offset * sheet, float(np.mean(ends))


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def deck(corner):
    lines = [f"* passive unit values at {corner}", spice.header(corner).rstrip()]
    probes = []
    for index, (width, length) in enumerate(CAPACITORS):
        lines += [f"vcap{index} cap{index} 0 dc 0 ac 1", f"xcap{index} cap{index} 0 cap_cmim w={width}u l={length}u"]
        probes.append(f"i(vcap{index})")
    for element, geometries in RESISTORS.items():
        for index, (width, length) in enumerate(geometries):
            tag = f"{element}{index}"
            lines += [f"v{tag} {tag} 0 dc 0 ac 1", f"x{tag} {tag} 0 0 {element} w={width}u l={length}u"]
            probes.append(f"i(v{tag})")

    lines += [".control", "set wr_singlescale", "set wr_vecnames", f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}",
              f"wrdata passives.txt {' '.join(probes)}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def jobs():
    return [(NAME, corner, deck(corner)) for corner in CORNERS]


# ------------------------------------------------------------------------------
# Table
# ------------------------------------------------------------------------------

def rows(corner, columns):
    def admittance(source):
        return -column(columns, f"i({source})")[0]

    widths, lengths = np.array(CAPACITORS, dtype=float).T
    capacitances = [np.imag(admittance(f"vcap{index}")) / (2 * np.pi * FREQUENCY) * 1e15
                    for index in range(len(CAPACITORS))]
    area, perimeter = fit_capacitor(widths, lengths, capacitances)
    table = [(corner, "cap_cmim", "area", area, "fF/um2"), (corner, "cap_cmim", "perimeter", perimeter, "fF/um")]

    for element, geometries in RESISTORS.items():
        widths, lengths = np.array(geometries, dtype=float).T
        resistances = [1 / np.real(admittance(f"v{element}{index}")) for index in range(len(geometries))]
        sheet, bias, end = fit_resistor(widths, lengths, resistances)
        table += [(corner, element, "sheet", sheet, "ohm/sq"), (corner, element, "width_bias", bias, "um"),
                  (corner, element, "end", end, "ohm*um")]
    return table


def build(results):
    table = []
    for corner in CORNERS:
        table += rows(corner, read_columns(results[corner] / "passives.txt"))
    return [write_table("passives.csv", NAME, HEADER, table, NOTE)]
