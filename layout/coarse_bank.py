# ==============================================================================
# coarse_bank.py: layout of the six-bit coarse tuning bank
# ==============================================================================
import json
import os
import subprocess
import sys
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
STDCELLS = KIT / "libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds"

# ------------------------------------------------------------------ layers
ACTIV, GATPOLY, CONT, PSD = (1, 0), (5, 0), (6, 0), (14, 0)
METAL = [(8, 0), (10, 0), (30, 0), (50, 0), (67, 0)]
VIA = [(19, 0), (29, 0), (49, 0), (66, 0)]
TOPVIA1, TOPMETAL1, TOPVIA2, TOPMETAL2 = (125, 0), (126, 0), (133, 0), (134, 0)
PIN = {"M3": (30, 2), "M4": (50, 2), "TM2": (134, 2)}
TEXT = {"M3": (30, 25), "M4": (50, 25), "TM2": (134, 25)}

# ------------------------------------------------------------------ bits
# mim: cap_cmim side, 1.068 times the fitted side so the step survives the
# extracted strap coupling; rows of 24 fingers (2.75 um each) make the switch
BITS = [
    {"mim": 3.87,  "rows": 1, "fingers": 6,  "driver": "sg13g2_inv_1"},
    {"mim": 5.39,  "rows": 1, "fingers": 12, "driver": "sg13g2_inv_1"},
    {"mim": 7.58,  "rows": 1, "fingers": 24, "driver": "sg13g2_inv_1"},
    {"mim": 10.71, "rows": 2, "fingers": 24, "driver": "sg13g2_inv_2"},
    {"mim": 15.14, "rows": 4, "fingers": 24, "driver": "sg13g2_inv_4"},
    {"mim": 21.45, "rows": 8, "fingers": 24, "driver": "sg13g2_inv_4"},
]

# Fixed capacitance as two equal MIMs of opposite orientation, so tank_p and
# tank_n each carry one bottom plate.
FIXED_MIM = 14.31
FIXED_GAP = 3.5

# rhigh series pieces (w 0.5 um): name, piece length, count
PIECES = {"feed": (13.335, 3), "up": (13.5, 8), "top": (11.575, 4), "bottom": (11.55, 2)}

# pin A, pin Y via points of the kit inverters
INVERTER = {
    "sg13g2_inv_1": {"width": 1.44, "a": (0.47, 1.685), "y": (0.97, 1.0), "y_high": (0.97, 2.9)},
    "sg13g2_inv_2": {"width": 1.92, "a": (0.445, 1.685), "y": (1.3, 1.685)},
    "sg13g2_inv_4": {"width": 2.88, "a": (0.7, 1.71), "y": (2.39, 1.7)},
}

FINGER_PITCH = 0.51
ROW_PITCH = 3.8
SPINE = 3.0
PIECE_PITCH = 1.6
BAND = 12.0
GRID = 0.005
STRAP_TOP = 3


def snap(value):
    return round(round(value / GRID) * GRID, 4)


# ------------------------------------------------------------------ drawing
class Canvas:
    def __init__(self, cell):
        self.cell = cell

    def rect(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        if x1 - x0 < GRID or y1 - y0 < GRID:
            raise ValueError(f"empty rectangle on {layer}: {x0} {y0} {x1} {y1}")
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))

    def box(self, layer, x, y, half_x, half_y=None):
        half_y = half_x if half_y is None else half_y
        self.rect(layer, x - half_x, y - half_y, x + half_x, y + half_y)

    def array(self, layer, x0, y0, x1, y1, size, pitch, margin):
        """Centred array of square cuts inside a region, inset by margin."""
        x0, y0, x1, y1 = x0 + margin, y0 + margin, x1 - margin, y1 - margin
        columns = int((x1 - x0 - size) / pitch + 1e-6) + 1
        rows = int((y1 - y0 - size) / pitch + 1e-6) + 1
        if columns < 1 or rows < 1:
            raise ValueError(f"no room for a cut on {layer} in {x0} {y0} {x1} {y1}")
        start_x = snap(x0 + (x1 - x0 - size - (columns - 1) * pitch) / 2)
        start_y = snap(y0 + (y1 - y0 - size - (rows - 1) * pitch) / 2)
        for column in range(columns):
            for row in range(rows):
                x = start_x + column * pitch
                y = start_y + row * pitch
                self.rect(layer, x, y, x + size, y + size)
        return columns * rows

    def stack(self, x, y, low, high):
        """Single vias from metal index low up to high, with pads of minimum area."""
        for level in range(low, high):
            self.box(VIA[level], x, y, 0.095)
            if level + 1 < high:
                self.box(METAL[level + 1], x, y, 0.195)

    def label(self, kind, text, x0, y0, x1, y1):
        self.rect(PIN[kind], x0, y0, x1, y1)
        layer, texttype = TEXT[kind]
        self.cell.add(gdstk.Label(text, ((x0 + x1) / 2, (y0 + y1) / 2), layer=layer, texttype=texttype))


# ------------------------------------------------------------------ devices
def device_list():
    devices = [{"name": "coarse_fixed", "pcell": "cmim",
                "params": {"w": f"{FIXED_MIM}u", "l": f"{FIXED_MIM}u"}}]
    for index, bit in enumerate(BITS):
        devices.append({"name": f"coarse_mim{index}", "pcell": "cmim",
                        "params": {"w": f"{bit['mim']}u", "l": f"{bit['mim']}u"}})
    for fingers in sorted({bit["fingers"] for bit in BITS}):
        devices.append({"name": f"coarse_switch{fingers}", "pcell": "nmos",
                        "params": {"w": f"{snap(2.75 * fingers)}u", "l": "0.13u", "ng": str(fingers)}})
    for name, (length, _) in PIECES.items():
        devices.append({"name": f"coarse_rhigh_{name}", "pcell": "rhigh",
                        "params": {"w": "0.5u", "l": f"{length}u", "b": "0"}})
    return devices


def make_devices():
    work = BUILD / "gds" / "coarse_bank"
    work.mkdir(parents=True, exist_ok=True)
    listing = work / "devices.json"
    listing.write_text(json.dumps(device_list(), indent=1))
    output = work / "devices.gds"
    if output.exists():
        output.unlink()
    environment = dict(os.environ, KLAYOUT_PATH=str(KIT / "libs.tech/klayout"))
    result = subprocess.run(
        ["klayout", "-zz", "-r", str(ROOT / "layout/pcells.py"), "-rd", f"devices={listing}", "-rd", f"out={output}"],
        env=environment, capture_output=True, text=True)
    if result.returncode != 0 or not output.exists():
        sys.stderr.write(result.stdout + result.stderr)
        raise SystemExit("coarse_bank: pcells.py failed")
    return gdstk.read_gds(str(output))


# ------------------------------------------------------------------ switch
def draw_switch(canvas, cells, bit, ys0):
    """Switch rows, straps, spines, gate line and ties; returns geometry."""
    fingers, rows = bit["fingers"], bit["rows"]
    width = snap(0.3 + FINGER_PITCH * fingers)
    half = width / 2
    device = cells[f"coarse_switch{fingers}"]
    first = ys0 + 1.0
    last = first + (rows - 1) * ROW_PITCH
    for row in range(rows):
        y = first + row * ROW_PITCH
        canvas.cell.add(gdstk.Reference(device, (-half, snap(y))))

        # gate bar
        gate_left = -half + 0.24
        gate_right = -half + 0.57 + FINGER_PITCH * (fingers - 1)
        canvas.rect(GATPOLY, gate_left, y + 2.93, gate_right, y + 3.27)
        for finger in range(fingers):
            canvas.box(CONT, -half + 0.405 + FINGER_PITCH * finger, y + 3.10, 0.08)
        canvas.rect(METAL[0], -half - 0.65, y + 2.97, gate_right, y + 3.23)

        # drain and source straps on Metal2 to Metal4
        for stripe in range(fingers + 1):
            x = -half + 0.15 + FINGER_PITCH * stripe
            low = 0.25 if stripe % 2 == 0 else 1.65
            canvas.rect(METAL[0], x - 0.145, y + low, x + 0.145, y + low + 0.70)
            canvas.box(VIA[0], x, y + low + 0.145, 0.095)
            canvas.box(VIA[0], x, y + low + 0.555, 0.095)
        last_p = -half + 0.15 + FINGER_PITCH * (fingers - 1 if fingers % 2 == 0 else fingers)
        for metal in METAL[1:STRAP_TOP]:
            canvas.rect(metal, -half - 2.0 - SPINE, y + 1.6, last_p + 0.2, y + 2.4)
            canvas.rect(metal, -half + 0.005, y + 0.2, half + 2.0 + SPINE, y + 1.0)
        for via in VIA[1:STRAP_TOP - 1]:
            canvas.array(via, -half, y + 1.6, last_p + 0.2, y + 2.4, 0.19, 0.45, 0.1)
            canvas.array(via, -half, y + 0.2, half, y + 1.0, 0.19, 0.45, 0.1)

    # spines: drain (sw_p) left, source (sw_n) right
    top = last + 2.75
    for x0 in (-half - 2.0 - SPINE, half + 2.0):
        for metal in METAL[1:5]:
            canvas.rect(metal, x0, first, x0 + SPINE, top)
        for via in VIA[1:4]:
            canvas.array(via, x0, first, x0 + SPINE, top, 0.19, 0.48, 0.1)

    # gate line down the left end
    canvas.rect(METAL[0], -half - 0.65, ys0 + 0.25, -half - 0.35, last + 3.23)
    canvas.stack(-half - 0.5, ys0 + 0.45, 0, 2)
    canvas.box(METAL[2], -half - 0.5, ys0 + 0.45, 0.15)

    # substrate ties at both ends
    for side in (-1, 1):
        inner, outer = half + 1.0, half + 1.6
        x0, x1 = (-outer, -inner) if side < 0 else (inner, outer)
        canvas.rect(ACTIV, x0, ys0 + 0.2, x1, top)
        canvas.rect(PSD, x0 - 0.1, ys0 + 0.1, x1 + 0.1, top + 0.1)
        y = ys0 + 0.3
        while y + 0.16 <= top - 0.1:
            canvas.rect(CONT, (x0 + x1) / 2 - 0.08, y, (x0 + x1) / 2 + 0.08, y + 0.16)
            y += 0.36
        canvas.rect(METAL[0], x0 + 0.05, ys0 + 0.22, x1 - 0.05, top)
        canvas.stack(side * (half + 1.3), ys0 + 0.45, 0, 2)
        canvas.box(METAL[2], side * (half + 1.3), ys0 + 0.45, 0.15)
    return {"half": half, "first": first, "top": top, "gate_top": last + 3.27}


# ------------------------------------------------------------------ bias
def place_piece(canvas, cells, name, x, yb):
    canvas.cell.add(gdstk.Reference(cells[f"coarse_rhigh_{name}"], (snap(x - 0.25), snap(yb))))


def head(yb, length, at_top):
    return yb + length + 0.28 if at_top else yb - 0.28


def draw_chain(canvas, cells, name, positions, yb):
    """Series pieces joined alternately at top and bottom heads by Metal1."""
    length, count = PIECES[name]
    for x in positions:
        place_piece(canvas, cells, name, x, yb)
    for index in range(count - 1):
        at_top = index % 2 == (0 if count % 2 == 0 else 1)
        y = head(yb, length, at_top)
        x0, x1 = sorted((positions[index], positions[index + 1]))
        canvas.rect(METAL[0], x0 - 0.23, y - 0.13, x1 + 0.23, y + 0.13)


def draw_bias(canvas, cells, bit, y0, half, ys0, index, codes):
    yb = y0 + 5.6
    driver = INVERTER[bit["driver"]]
    gate_x = -half - 0.5

    # left group: top, up, bottom, feed pieces from the outside in
    feed = [-half - 3.5 - PIECE_PITCH * i for i in range(3)]
    bottom = [feed[-1] - PIECE_PITCH * (i + 1) for i in range(2)]
    up = [bottom[-1] - PIECE_PITCH * (i + 1) for i in range(8)]
    top = [up[-1] - PIECE_PITCH * (i + 1) for i in range(4)]
    feed_n = [half + 3.5 + PIECE_PITCH * i for i in range(3)]
    draw_chain(canvas, cells, "feed", feed, yb)
    draw_chain(canvas, cells, "feed", feed_n, yb)
    draw_chain(canvas, cells, "bottom", bottom, yb)
    draw_chain(canvas, cells, "up", up, yb)
    draw_chain(canvas, cells, "top", top, yb)

    # feed resistors up into the spines
    feed_top = head(yb, PIECES["feed"][0], True)
    for x in (feed[0], feed_n[0]):
        canvas.box(VIA[0], x, feed_top, 0.095)
        canvas.rect(METAL[1], x - 0.25, feed_top - 0.145, x + 0.25, ys0 + 1.3)

    # mid node on Metal4
    low = head(yb, 0, False)
    mids = [feed[-1], bottom[0], up[-1], top[0], feed_n[-1]]
    for x in mids:
        canvas.stack(x, low, 0, 3)
    canvas.rect(METAL[3], min(mids) - 0.2, low - 0.2, max(mids) + 0.2, low + 0.2)

    # supply ends
    canvas.rect(METAL[0], up[0] - 0.23, y0 + 3.9, up[0] + 0.23, low + 0.13)
    canvas.box(VIA[0], bottom[-1], low, 0.095)
    canvas.rect(METAL[1], bottom[-1] - 0.145, y0 - 0.145, bottom[-1] + 0.145, low + 0.145)
    canvas.box(VIA[0], bottom[-1], y0, 0.095)

    # code buffer and driver
    driver_x = snap(gate_x - driver["y"][0])
    buffer_x = snap(driver_x - INVERTER["sg13g2_inv_1"]["width"])
    canvas.cell.add(gdstk.Reference(cells["sg13g2_inv_1"], (buffer_x, y0)))
    canvas.cell.add(gdstk.Reference(cells[bit["driver"]], (driver_x, y0)))

    # hold: buffer output to driver input and top resistor
    hold_x, hold_y = buffer_x + INVERTER["sg13g2_inv_1"]["y_high"][0], y0 + 2.9
    driver_a = (driver_x + driver["a"][0], y0 + driver["a"][1])
    canvas.box(VIA[0], hold_x, hold_y, 0.095)
    canvas.box(VIA[0], *driver_a, 0.095)
    canvas.rect(METAL[1], hold_x - 0.145, hold_y - 0.145, driver_a[0] + 0.145, hold_y + 0.145)
    canvas.rect(METAL[1], driver_a[0] - 0.145, driver_a[1] - 0.145, driver_a[0] + 0.145, hold_y + 0.145)
    canvas.box(VIA[1], hold_x, hold_y, 0.095)
    canvas.stack(top[-1], low, 0, 2)
    canvas.rect(METAL[2], top[-1] - 0.15, hold_y - 0.145, top[-1] + 0.15, low + 0.145)
    canvas.rect(METAL[2], top[-1] - 0.15, hold_y - 0.145, hold_x + 0.145, hold_y + 0.145)

    # gate: driver output up to the gate line
    gate_y = y0 + driver["y"][1]
    canvas.stack(gate_x, gate_y, 0, 2)
    canvas.rect(METAL[2], gate_x - 0.15, gate_y - 0.145, gate_x + 0.15, ys0 + 0.6)

    # tie columns down to the ground rail
    for side in (-1, 1):
        x = side * (half + 1.3)
        canvas.rect(METAL[2], x - 0.15, y0 - 0.145, x + 0.15, ys0 + 0.6)
        canvas.stack(x, y0, 0, 2)

    # code input on Metal4
    code = (buffer_x + INVERTER["sg13g2_inv_1"]["a"][0], y0 + INVERTER["sg13g2_inv_1"]["a"][1])
    canvas.stack(*code, 0, 3)
    codes.append((index, code))
    return max(feed_n) + 0.5


# ------------------------------------------------------------------ bank
def main():
    devices = make_devices()
    kit = gdstk.read_gds(str(STDCELLS))
    cells = {cell.name: cell for cell in devices.cells}
    for cell in kit.cells:
        if cell.name in ("sg13g2_inv_1", "sg13g2_inv_2", "sg13g2_inv_4"):
            cells[cell.name] = cell
    library = gdstk.Library("coarse_bank", unit=1e-6, precision=1e-9)
    top_cell = library.new_cell("coarse_bank")
    canvas = Canvas(top_cell)

    halves = [snap(0.3 + FINGER_PITCH * bit["fingers"]) / 2 for bit in BITS]
    band_inner = max(half + 5.1 + bit["mim"] for half, bit in zip(halves, BITS)) + 0.7
    band_inner = max(band_inner, FIXED_MIM / 2 + 0.7)
    band_outer = band_inner + BAND
    vss_trunk = (-band_outer - 3.5, -band_outer - 1.5)
    vdd_trunk = (-band_outer - 6.5, -band_outer - 4.5)
    left_edge = vdd_trunk[0] - 0.5

    # ------------------------------------------------------------------ bit rows
    y0 = 0.0
    rails = []
    codes = []
    covers = []
    for index, (bit, half) in enumerate(zip(BITS, halves)):
        ys0 = y0 + 21.0
        switch = draw_switch(canvas, cells, bit, ys0)
        extent = draw_bias(canvas, cells, bit, y0, half, ys0, index, codes)

        # MIM pair beside the spines, top plates to the tank bands
        side = bit["mim"]
        centre = snap((switch["first"] + switch["top"]) / 2 - side / 2)
        for sign in (-1, 1):
            x = -half - 5.1 - side if sign < 0 else half + 5.1
            top_cell.add(gdstk.Reference(cells[f"coarse_mim{index}"], (snap(x), centre)))
            if sign < 0:
                canvas.rect(TOPMETAL1, -band_inner - 1.0, centre - 0.7, x + side + 0.7, centre + side + 0.7)
            else:
                canvas.rect(TOPMETAL1, x - 0.7, centre - 0.7, band_inner + 1.0, centre + side + 0.7)
        covers.append(centre - 0.7)

        # rails out to the trunks
        rails.append(y0)
        right = max(half + 1.8, extent)
        canvas.rect(METAL[0], left_edge, y0 - 0.22, right, y0 + 0.22)
        canvas.rect(METAL[0], left_edge, y0 + 3.56, right, y0 + 4.0)
        row_top = max(switch["gate_top"], centre + side + 0.7)
        y0 = snap(row_top + 2.0)

    # ------------------------------------------------------------------ fixed MIMs
    # The lower half has tank_p on its top plate and its bottom plate run out to
    # the n band on Metal5; the upper half is its mirror image.
    side = FIXED_MIM
    fixed_y = snap(y0 + 0.7)
    for sign in (1, -1):
        top_cell.add(gdstk.Reference(cells["coarse_fixed"], (-side / 2, fixed_y)))
        canvas.rect(TOPMETAL1, -sign * (band_inner + 1.0), fixed_y - 0.7, sign * (side / 2 + 0.7), fixed_y + side + 0.7)
        canvas.rect(METAL[4], sign * side / 2, fixed_y - 0.6, sign * band_outer, fixed_y + side + 0.6)
        band = sorted((sign * band_inner, sign * band_outer))
        canvas.array(TOPVIA1, band[0], fixed_y - 0.6, band[1], fixed_y + side + 0.6, 0.42, 0.84, 0.5)
        last_fixed = fixed_y
        fixed_y = snap(fixed_y + side + FIXED_GAP)
    bus = snap(last_fixed + side + 3.7)

    # ------------------------------------------------------------------ tank bus
    track = 8.0
    gap = 5.0
    bottom = min(covers)
    canvas.rect(TOPMETAL2, -band_outer, bus, band_outer, bus + track)
    canvas.rect(TOPMETAL2, -band_outer, bus + track + gap, band_outer, bus + 2 * track + gap)
    canvas.label("TM2", "tank_p", -band_outer, bus, band_outer, bus + track)
    canvas.label("TM2", "tank_n", -band_outer, bus + track + gap, band_outer, bus + 2 * track + gap)

    # p band: TopMetal1 and TopMetal2 up into the p track
    canvas.rect(TOPMETAL1, -band_outer, bottom, -band_inner, bus + track)
    canvas.rect(TOPMETAL2, -band_outer, bottom, -band_inner, bus)
    canvas.array(TOPVIA2, -band_outer, bottom, -band_inner, bus + track, 0.9, 1.96, 0.5)

    # n band: TopMetal1 passes under the p track to the n track
    canvas.rect(TOPMETAL1, band_inner, bottom, band_outer, bus + 2 * track + gap)
    canvas.rect(TOPMETAL2, band_inner, bottom, band_outer, bus - 3.0)
    canvas.array(TOPVIA2, band_inner, bottom, band_outer, bus - 3.0, 0.9, 1.96, 0.5)
    canvas.array(TOPVIA2, band_inner, bus + track + gap, band_outer, bus + 2 * track + gap, 0.9, 1.96, 0.5)

    # ------------------------------------------------------------------ supplies and codes
    trunk_low, trunk_high = rails[0] - 1.0, rails[-1] + 5.0
    canvas.rect(METAL[2], vss_trunk[0], trunk_low, vss_trunk[1], trunk_high)
    canvas.rect(METAL[2], vdd_trunk[0], trunk_low, vdd_trunk[1], trunk_high)
    for y in rails:
        for trunk, rail in ((vss_trunk, y), (vdd_trunk, y + 3.78)):
            canvas.rect(METAL[1], trunk[0], rail - 0.2, trunk[1], rail + 0.2)
            canvas.array(VIA[0], trunk[0], rail - 0.2, trunk[1], rail + 0.2, 0.19, 0.48, 0.1)
            canvas.array(VIA[1], trunk[0], rail - 0.2, trunk[1], rail + 0.2, 0.19, 0.48, 0.1)
    canvas.label("M3", "vss", vss_trunk[0], trunk_low, vss_trunk[1], trunk_low + 2.0)
    canvas.label("M3", "vdd", vdd_trunk[0], trunk_low, vdd_trunk[1], trunk_low + 2.0)
    for index, (x, y) in codes:
        canvas.rect(METAL[3], left_edge, y - 0.15, x + 0.145, y + 0.15)
        canvas.label("M4", f"c{index}", left_edge, y - 0.15, left_edge + 1.0, y + 0.15)

    # ------------------------------------------------------------------ output
    library.add(*top_cell.dependencies(True))
    output = BUILD / "gds" / "coarse_bank.gds"
    library.write_gds(str(output))
    (x0, y0b), (x1, y1b) = top_cell.bounding_box()
    print(f"coarse_bank: {output} {x1 - x0:.2f} x {y1b - y0b:.2f} um")


if __name__ == "__main__":
    main()
