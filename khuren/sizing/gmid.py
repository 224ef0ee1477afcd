# ==============================================================================
# gmid.py: gm/ID tables of sg13_lv_nmos and sg13_lv_pmos
# ==============================================================================
import numpy as np

from khuren import spice
from khuren.sizing.common import CORNERS, TableError, column, read_columns, write_table

NAME = "gmid"
LENGTHS = (0.13, 0.26, 0.5, 1.0)
WIDTH = 1.0
VDS = 0.6
VGS = np.round(np.arange(0.2, 1.2 + 1e-9, 0.025), 3)
STEP = 0.005
DEVICES = {"nmos": ("sg13_lv_nmos", 1), "pmos": ("sg13_lv_pmos", -1)}
QUANTITIES = ("ids", "gm", "gds", "cgg", "cgsol", "cgdol", "fug")
HEADER = ("corner", "l_um", "vgs_v", "id_ua_per_um", "gm_id", "gm_gds", "ft_ghz", "cgg_ff_per_um")
NOTE = (f"W = {WIDTH:g} um, ng = 1, |VDS| = {VDS} V, source and bulk at 0 V, vgs_v is |VGS|, "
        "cgg includes both overlaps and ft = gm / (2 pi cgg)")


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
    device, sign = DEVICES[kind]
    diffusion = 0.34 * WIDTH
    lines = [f"* gm/ID sweep of {device} at {corner}", spice.header(corner).rstrip(),
             f"vd d 0 {sign * VDS}", "vg g 0 0"]
    for index, length in enumerate(LENGTHS, 1):
        lines.append(f"xm{index} d g 0 0 {device} w={WIDTH}u l={length}u ng=1 "
                     f"as={diffusion:g}p ad={diffusion:g}p ps={2 * (WIDTH + 0.34):g}u pd={2 * (WIDTH + 0.34):g}u")

    vectors = " ".join(vector(device, index, quantity)
                       for index in range(1, len(LENGTHS) + 1) for quantity in QUANTITIES)
    start = sign * (VGS[0] - 2 * STEP)
    stop = sign * (VGS[-1] + 2 * STEP)
    lines += [".control", f"save {vectors}", f"dc vg {start:g} {stop:g} {sign * STEP:g}",
              "set wr_singlescale", "set wr_vecnames", f"wrdata gmid.txt {vectors}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def jobs():
    return [(NAME, f"{kind}_{corner}", deck(kind, corner)) for kind in DEVICES for corner in CORNERS]


# ------------------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------------------

def rows(kind, corner, columns):
    device, _ = DEVICES[kind]
    sweep = np.abs(column(columns, "v-sweep"))
    picks = [int(np.argmin(np.abs(sweep - value))) for value in VGS]
    if np.max(np.abs(sweep[picks] - VGS)) > 1e-6:
        raise TableError(f"{kind} {corner}: the sweep misses a table point")

    found = []
    for index, length in enumerate(LENGTHS, 1):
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

        for pick, vgs in zip(picks, VGS):
            found.append((corner, length, vgs, ids[pick] / WIDTH * 1e6,
                          gm_over_id(get["gm"][pick], ids[pick]), get["gm"][pick] / get["gds"][pick],
                          ft[pick] / 1e9, cgg[pick] / WIDTH * 1e15))
    return found


def build(results):
    paths = []
    for kind, (device, _) in DEVICES.items():
        table = []
        for corner in CORNERS:
            table += rows(kind, corner, read_columns(results[f"{kind}_{corner}"] / "gmid.txt"))
        paths.append(write_table(f"gmid_lv_{kind}.csv", NAME, HEADER, table, f"{device}, {NOTE}"))
    return paths
