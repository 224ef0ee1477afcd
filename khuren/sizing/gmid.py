# ==============================================================================
# gmid.py: gm/ID tables of the lv and hv MOS devices
# ==============================================================================
import numpy as np

from khuren import spice
from khuren.sizing.common import CORNERS, TableError, column, read_columns, write_table

NAME = "gmid"
WIDTH = 1.0
QUANTITIES = ("ids", "gm", "gds", "cgg", "cgsol", "cgdol", "fug")
HEADER = ("corner", "l_um", "vgs_v", "id_ua_per_um", "gm_id", "gm_gds", "ft_ghz", "cgg_ff_per_um")


class Family:
    """Sweep settings shared by the nmos and pmos of one oxide."""

    def __init__(self, lengths, vds, vgs_stop, vgs_step, step):
        self.lengths = lengths
        self.vds = vds
        self.vgs = np.round(np.arange(0.2, vgs_stop + 1e-9, vgs_step), 3)
        self.step = step
        self.note = (f"W = {WIDTH:g} um, ng = 1, |VDS| = {vds} V, source and bulk at 0 V, vgs_v is |VGS|, "
                     "cgg includes both overlaps and ft = gm / (2 pi cgg)")


# The hv devices run from the 3.3 V input, so their sweep reaches 3.0 V of VGS.
FAMILIES = {
    "lv": Family((0.13, 0.26, 0.5, 1.0), 0.6, 1.2, 0.025, 0.005),
    "hv": Family((0.5, 1.0, 2.0, 4.0), 1.0, 3.0, 0.05, 0.005),
}
DEVICES = {f"{oxide}_{kind}": (f"sg13_{oxide}_{kind}", sign, FAMILIES[oxide])
           for oxide in FAMILIES for kind, sign in (("nmos", 1), ("pmos", -1))}


def vector(device, index, quantity):
    """Operating-point vector of the kit's PSP instance inside subcircuit xm<index>."""
    return f"@n.xm{index}.n{device}[{quantity}]"


# ------------------------------------------------------------------------------
# Measurements
# ------------------------------------------------------------------------------

def transconductance(vgs, ids):
    """dID/dVGS of a swept transfer curve, second order at both ends."""
    vgs = np.asarray(vgs, dtype=float)
    ids = np.asarray(ids, dtype=float)
    if vgs.shape != ids.shape or vgs.ndim != 1 or vgs.size < 3:
        raise TableError("a transfer curve needs equal vectors of three points or more")
    if not (np.all(np.isfinite(vgs)) and np.all(np.isfinite(ids))):
        raise TableError("a transfer curve holds a value that is not finite")
    if np.any(np.diff(vgs) <= 0):
        raise TableError("VGS must rise along the sweep")
    return np.gradient(ids, vgs, edge_order=2)


def gm_over_id(gm, ids):
    gm = np.asarray(gm, dtype=float)
    ids = np.abs(np.asarray(ids, dtype=float))
    if gm.shape != ids.shape:
        raise TableError("gm and ID differ in length")
    if not np.all(ids > 0):
        raise TableError("ID must be nonzero for gm/ID")
    return gm / ids


def transit_frequency(gm, cgg):
    gm = np.asarray(gm, dtype=float)
    cgg = np.asarray(cgg, dtype=float)
    if gm.shape != cgg.shape:
        raise TableError("gm and cgg differ in length")
    if not np.all(cgg > 0):
        raise TableError("cgg must be positive for ft")
    return gm / (2 * np.pi * cgg)


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def deck(kind, corner):
    device, sign, family = DEVICES[kind]
    diffusion = 0.34 * WIDTH
    lines = [f"* gm/ID sweep of {device} at {corner}", spice.header(corner).rstrip(),
             f"vd d 0 {sign * family.vds}", "vg g 0 0"]
    for index, length in enumerate(family.lengths, 1):
        lines.append(f"xm{index} d g 0 0 {device} w={WIDTH}u l={length}u ng=1 "
                     f"as={diffusion:g}p ad={diffusion:g}p ps={2 * (WIDTH + 0.34):g}u pd={2 * (WIDTH + 0.34):g}u")

    vectors = " ".join(vector(device, index, quantity)
                       for index in range(1, len(family.lengths) + 1) for quantity in QUANTITIES)
    start = sign * (family.vgs[0] - 2 * family.step)
    stop = sign * (family.vgs[-1] + 2 * family.step)
    lines += [".control", f"save {vectors}", f"dc vg {start:g} {stop:g} {sign * family.step:g}",
              "set wr_singlescale", "set wr_vecnames", f"wrdata gmid.txt {vectors}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def jobs():
    return [(NAME, f"{kind}_{corner}", deck(kind, corner)) for kind in DEVICES for corner in CORNERS]


# ------------------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------------------

def rows(kind, corner, columns):
    device, _, family = DEVICES[kind]
    sweep = np.abs(column(columns, "v-sweep"))
    picks = [int(np.argmin(np.abs(sweep - value))) for value in family.vgs]
    if np.max(np.abs(sweep[picks] - family.vgs)) > 1e-6:
        raise TableError(f"{kind} {corner}: the sweep misses a table point")

    found = []
    for index, length in enumerate(family.lengths, 1):
        get = {quantity: column(columns, vector(device, index, quantity)) for quantity in QUANTITIES}
        ids = np.abs(get["ids"])
        cgg = get["cgg"] + get["cgsol"] + get["cgdol"]
        ft = transit_frequency(get["gm"], cgg)

        # The model's gm must match the slope of its own transfer curve, to catch a wrong vector.
        slope = transconductance(sweep, ids)
        error = np.max(np.abs(slope[picks] / get["gm"][picks] - 1))
        if error > 0.02:
            raise TableError(f"{kind} {corner} L={length}: gm and dID/dVGS differ by {error:.1%}")
        if np.max(np.abs(ft[picks] / get["fug"][picks] - 1)) > 0.02:
            raise TableError(f"{kind} {corner} L={length}: ft disagrees with the model's fug")

        for pick, vgs in zip(picks, family.vgs):
            found.append((corner, length, vgs, ids[pick] / WIDTH * 1e6,
                          gm_over_id(get["gm"][pick], ids[pick]), get["gm"][pick] / get["gds"][pick],
                          ft[pick] / 1e9, cgg[pick] / WIDTH * 1e15))
    return found


def build(results):
    paths = []
    for kind, (device, _, family) in DEVICES.items():
        table = []
        for corner in CORNERS:
            table += rows(kind, corner, read_columns(results[f"{kind}_{corner}"] / "gmid.txt"))
        paths.append(write_table(f"gmid_{kind}.csv", NAME, HEADER, table, f"{device}, {family.note}"))
    return paths
