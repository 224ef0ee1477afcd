# ==============================================================================
# fine_array.py: layout of the seven-bit fine tuning array
# ==============================================================================
import json
import math
import os
import subprocess
import sys
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "gds"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
STDCELLS = KIT / "libs.ref" / "sg13g2_stdcell" / "gds" / "sg13g2_stdcell.gds"

# ------------------------------------------------------------------ layers
ACTIV, POLY, CONT = 1, 5, 6
M1, M2, M3, M4, M5, TM1, TM2 = 8, 10, 30, 50, 67, 126, 134
VIA1, VIA2, VIA3, VIA4, TOPVIA1, TOPVIA2 = 19, 29, 49, 66, 125, 133
TEXT = 25

# ------------------------------------------------------------------ floorplan (um)
PITCH    = 1.8      # unit columns inside one bit
GAP      = 3.3      # unit columns across a bit boundary (gate TopMetal1 spacing)
ROW      = 16.8     # unit row height, set by the 12 um rhigh
INNER    = 21.2     # first unit column from the centre line
BAR      = 19.1     # centre of the vss Metal5 bars
# The tank bus sits 8 um above row 0 and the spine 4 um out from the end of
# bit 4. Nearer, they add about 0.03 fF of tank-to-gate wiring to every unit
# of row 0 and none to bits 5 and 6, which left bit 6 light at its carry.
SPINE    = (86.6, 90.6)
BUS_IN   = (8.0, 11.0)
BUS_OUT  = (13.5, 16.5)
BOTTOM   = -4 * ROW
TRACK    = [-3.3 - 0.5 * index for index in range(5)]
VB_RAIL  = -15.19
TAP_RAIL = -16.12
COLUMN   = 7.2      # first Metal3 column of the buffer pins
VB_X     = 12.6
VDD_X    = -16.0

# bits a row holds, from the centre outward: (bit, units, varactor length)
ROWS = [[(0, 1, 0.52), (1, 2, 0.45), (2, 4, 0.42), (3, 8, 0.42), (4, 16, 0.42)],
        [(5, 32, 0.42)], [(6, 32, 0.42)], [(6, 32, 0.42)]]
LENGTHS = sorted({length for bits in ROWS for _, _, length in bits})
BUFFER = {0: 1, 1: 1, 2: 1, 3: 2, 4: 4, 5: 8, 6: 16}
SLOT = {0: (0, 0), 1: (0, 1), 2: (1, 0), 3: (1, 1), 4: (2, 0), 5: (2, 1), 6: (3, 1)}


def rect(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((min(x0, x1), min(y0, y1)), (max(x0, x1), max(y0, y1)), layer=layer))


def square(cell, layer, x, y, half):
    rect(cell, layer, x - half, y - half, x + half, y + half)


def stack(cell, x, y, low, high):
    """Vias from metal index low to high (1 = Metal1 ... 5 = Metal5) with 0.39 um pads between."""
    metals, vias = [M1, M2, M3, M4, M5], [VIA1, VIA2, VIA3, VIA4]
    for level in range(low, high):
        square(cell, vias[level - 1], x, y, 0.095)
        if level + 1 < high:
            square(cell, metals[level], x, y, 0.195)


def label(cell, layer, text, x, y):
    cell.add(gdstk.Label(text, (x, y), layer=layer, texttype=TEXT))


# ------------------------------------------------------------------ kit devices
# The 1.14 um square MIM is 1.2996 um2, under the 1.3 um2 of MIM.f, so the
# gate MIM is drawn 1.15 um wide. The tank MIM is 0.16 um taller for the
# fine span, and it grows in y only because the unit pitch holds the MIM
# spacing (MIM.b) at a 1.15 um width.
devices = {"fine_mim": ("cmim", {"w": "1.15u", "l": "1.14u"}),
           "fine_mim_tank": ("cmim", {"w": "1.15u", "l": "1.3u"}),
           "fine_mim_vb": ("cmim", {"w": "36u", "l": "36u"}),
           "fine_rgate": ("rhigh", {"w": "0.5u", "l": "12u"}),
           "fine_rtop": ("rhigh", {"w": "0.5u", "l": "27u"}),
           "fine_rbot": ("rhigh", {"w": "0.5u", "l": "33u"}),
           "fine_tap": ("ptap1", {"w": "1.8u", "l": "0.36u"})}
for length in LENGTHS:
    devices[f"fine_var{round(length * 1000)}"] = ("nmos", {"w": "0.6u", "l": f"{length}u", "ng": "1"})

BUILD.mkdir(parents=True, exist_ok=True)
listing, device_gds = BUILD / "fine_array.devices.json", BUILD / "fine_array.devices.gds"
listing.write_text(json.dumps([{"name": name, "pcell": pcell, "params": params} for name, (pcell, params) in devices.items()], indent=1))
device_gds.unlink(missing_ok=True)
run = subprocess.run(["klayout", "-zz", "-r", str(ROOT / "layout" / "pcells.py"), "-rd", f"devices={listing}", "-rd", f"out={device_gds}"],
                     env=os.environ | {"KLAYOUT_PATH": str(KIT / "libs.tech" / "klayout")}, capture_output=True, text=True)
if run.returncode != 0 or not device_gds.exists():
    sys.exit(f"fine_array: pcells.py failed\n{run.stdout}{run.stderr}")

library = gdstk.Library("fine_array")
kit = {cell.name: cell for cell in gdstk.read_gds(str(device_gds)).cells}
standard = {cell.name: cell for cell in gdstk.read_gds(str(STDCELLS)).cells}
if missing := set(devices) - set(kit):
    sys.exit(f"fine_array: pcells.py did not write {sorted(missing)}")
for cell in kit.values():
    library.add(cell)
buffers = {}
for drive in sorted(set(BUFFER.values())):
    buffers[drive] = standard[f"sg13g2_buf_{drive}"]
    library.add(buffers[drive])


# ------------------------------------------------------------------ unit cell
# One varactor, its two MIMs and its rhigh; origin at the column centre and
# the row top. Gate, channel riser and rails are finished by the half array.
def unit_cell(length):
    cell = library.new_cell(f"fine_unit_{round(length * 1000)}")
    active = 0.68 + length

    # varactor with its gate contact below and source and drain joined above
    cell.add(gdstk.Reference(kit[f"fine_var{round(length * 1000)}"], (-active / 2, -1.3)))
    rect(cell, M1, -active / 2 + 0.07, -0.7, -active / 2 + 0.23, -0.25)
    rect(cell, M1, -active / 2 + 0.07, -0.45, active / 2 - 0.03, -0.25)
    rect(cell, M1, active / 2 - 0.23, -3.0, active / 2 - 0.03, -0.25)
    rect(cell, POLY, -length / 2, -1.67, length / 2, -1.3)
    square(cell, CONT, 0, -1.52, 0.08)
    rect(cell, M1, -0.13, -1.9, 0.13, -1.39)
    rect(cell, M1, -0.40, -2.76, 0.10, -1.9)

    # rhigh from the gate down to the vb rail
    cell.add(gdstk.Reference(kit["fine_rgate"], (-0.15 - 0.25, -2.91 - 12)))
    stack(cell, -0.15, VB_RAIL, 1, 2)

    # gate up to the MIM plates
    stack(cell, -0.15, -2.33, 1, 5)
    cell.add(gdstk.Reference(kit["fine_mim_tank"], (-0.575, -1.74)))
    cell.add(gdstk.Reference(kit["fine_mim"], (-0.575, -6.52)))
    square(cell, TOPVIA1, 0, -4.13, 0.21)

    # substrate tie
    cell.add(gdstk.Reference(kit["fine_tap"], (-0.9, -16.3)))
    return cell


units = {length: unit_cell(length) for length in LENGTHS}

# ------------------------------------------------------------------ half array
# The p half lies left of the centre line; the n half is its mirror image.
half = library.new_cell("fine_array_half")
gate_links = {}
for row, bits in enumerate(ROWS):
    top = -row * ROW
    x = -INNER
    first = x
    for group, (bit, count, length) in enumerate(bits):
        if group:
            x -= GAP
        columns = []
        for unit in range(count):
            if unit:
                x -= PITCH
            columns.append(x)
        track = top + TRACK[group if row == 0 else 0]
        for column in columns:
            half.add(gdstk.Reference(units[length], (column, top)))
            riser = column + (0.68 + length) / 2 - 0.13
            rect(half, M1, riser - 0.1, top - 3.0, riser + 0.1, track)
            square(half, M1, riser, track, 0.145)
            stack(half, riser, track, 1, 2)

        # gate plates and gate TopMetal1, shared by the units of one bit
        # as the schematic's one gate node a bit and side is
        side = 0.82 if count == 1 else 0.635
        rect(half, M5, columns[-1] - 1.175, top - 4.44, columns[0] + 1.175, top + 0.16)
        rect(half, TM1, columns[-1] - side, top - 6.58, columns[0] + side, top - 3.50)

        # channel track from the centre line
        rect(half, M2, columns[-1] - 0.3, track - 0.13, 0, track + 0.13)
        gate_links.setdefault(bit, []).append((columns[-1] - 0.15, top - 2.33))

    # rails of the row
    rect(half, TM1, -SPINE[0], top - 1.80, first + 0.635, top - 0.16)
    rect(half, M5, x - 1.175, top - 7.12, -BAR + 0.5, top - 4.78)
    rect(half, M2, x - 0.3, top + VB_RAIL - 0.21, 0, top + VB_RAIL + 0.21)
    rect(half, M1, x - 0.9, top + TAP_RAIL - 0.13, -BAR + 0.2, top + TAP_RAIL + 0.13)
    stack(half, -BAR, top + TAP_RAIL, 1, 5)

# bit 6 spans rows 2 and 3; one Metal4 link joins its gates
(x6, y6a), (_, y6b) = gate_links[6]
rect(half, M4, x6 - 0.195, y6b - 0.195, x6 + 0.195, y6a + 0.195)

# tank spine up to the inner bus line; vss bar beside the centre column
rect(half, TM1, -SPINE[1], -3 * ROW - 1.80, -SPINE[0], BUS_IN[1])
for x in (-SPINE[1] + 1.0, -SPINE[0] - 1.0):
    square(half, TOPVIA2, x, sum(BUS_IN) / 2, 0.45)
rect(half, M5, -BAR - 0.5, BOTTOM + 0.2, -BAR + 0.5, -4.78)

# ------------------------------------------------------------------ top cell
top_cell = library.new_cell("fine_array")
top_cell.add(gdstk.Reference(half))
top_cell.add(gdstk.Reference(half, rotation=math.pi, x_reflection=True))

# tank bus: tank_p inner on the left, tank_n inner on the right, crossing at the centre
tank_p = gdstk.Polygon([(-SPINE[1], BUS_IN[0]), (1.5, BUS_IN[0]), (1.5, BUS_OUT[0]), (SPINE[1], BUS_OUT[0]), (SPINE[1], BUS_OUT[1]),
                        (-1.5, BUS_OUT[1]), (-1.5, BUS_IN[1]), (-SPINE[1], BUS_IN[1])], layer=TM2)
top_cell.add(tank_p)
rect(top_cell, TM2, -SPINE[1], BUS_OUT[0], -4.0, BUS_OUT[1])
rect(top_cell, TM2, 4.0, BUS_IN[0], SPINE[1], BUS_IN[1])
rect(top_cell, TM1, -6.5, BUS_OUT[0] - 1.9, -4.5, BUS_OUT[1] - 0.5)
rect(top_cell, TM1, -6.5, BUS_OUT[0] - 1.9, 6.5, BUS_OUT[0] - 0.2)
rect(top_cell, TM1, 4.5, BUS_IN[0] + 0.5, 6.5, BUS_OUT[0] - 0.2)
square(top_cell, TOPVIA2, -5.5, BUS_OUT[0] + 1.5, 0.45)
square(top_cell, TOPVIA2, 5.5, BUS_IN[0] + 1.5, 0.45)

# vb decoupling MIM over the centre column, top plate down to the vb column
top_cell.add(gdstk.Reference(kit["fine_mim_vb"], (-18.0, BOTTOM + 0.8)))
rect(top_cell, TM1, VB_X - 0.82, BOTTOM + 36.0, VB_X + 0.82, -27.37)
square(top_cell, TOPVIA1, VB_X, -28.0, 0.21)
square(top_cell, M5, VB_X, -28.0, 0.31)
stack(top_cell, VB_X, -28.0, 3, 5)
square(top_cell, M4, VB_X, -28.0, 0.195)
rect(top_cell, M3, VB_X - 0.15, -3 * ROW + VB_RAIL - 0.2, VB_X + 0.15, VB_RAIL + 0.2)
for row in range(4):
    stack(top_cell, VB_X, -row * ROW + VB_RAIL, 2, 3)
rect(top_cell, M4, VDD_X - 0.2, BOTTOM, VDD_X + 0.2, -10.5)

# code buffers, two to a window between the tracks and the vb rail
for bit, drive in BUFFER.items():
    window, upper = SLOT[bit]
    cell = buffers[drive]
    width = cell.bounding_box()[1][0] - 0.24
    floor = -window * ROW - 14.5
    # on the 0.48 um site grid, so that the rail contacts of a shared rail line up
    origin = (-0.48 * math.floor(width / 0.96), floor + 7.56 if upper else floor)
    top_cell.add(gdstk.Reference(cell, origin, x_reflection=bool(upper)))

    def place(x, y):
        return origin[0] + x, origin[1] + (-y if upper else y)

    # rails: vss to the right-hand bar, vdd to the Metal4 line
    vss_y, vdd_y = place(0, 0)[1], place(0, 3.78)[1]
    rect(top_cell, M1, origin[0] + width - 0.1, vss_y - 0.22, BAR + 0.2, vss_y + 0.22)
    stack(top_cell, BAR, vss_y, 1, 5)
    rect(top_cell, M1, VDD_X - 0.2, vdd_y - 0.22, origin[0] + 0.1, vdd_y + 0.22)
    stack(top_cell, VDD_X, vdd_y, 1, 4)

    # pins: the left one to a left Metal3 column, the right one to a right column
    pins = {}
    for text in cell.labels:
        if text.text in ("A", "X"):
            shape = next(p for p in cell.polygons if (p.layer, p.datatype) == (8, 2) and p.contain(text.origin))
            (x0, y0), (x1, y1) = shape.bounding_box()
            pins[text.text] = tuple(round(value / 0.005) * 0.005 for value in place((x0 + x1) / 2, (y0 + y1) / 2))
    for name, (x, y) in pins.items():
        other = pins["X" if name == "A" else "A"]
        column = (COLUMN + 0.7 * bit) * (1 if x > other[0] else -1)
        stack(top_cell, x, y, 1, 2)
        rect(top_cell, M2, min(x, column) - 0.15, y - 0.15, max(x, column) + 0.15, y + 0.15)
        stack(top_cell, column, y, 2, 3)
        if name == "A":
            rect(top_cell, M3, column - 0.15, BOTTOM, column + 0.15, y + 0.15)
            label(top_cell, M3, f"f{bit}", column, BOTTOM + 0.2)
        else:
            rows = [row for row, bits in enumerate(ROWS) if bit in [entry[0] for entry in bits]]
            tracks = [-row * ROW + TRACK[bit if row == 0 else 0] for row in rows]
            rect(top_cell, M3, column - 0.15, min(tracks + [y]) - 0.15, column + 0.15, max(tracks + [y]) + 0.15)
            for track in tracks:
                stack(top_cell, column, track, 2, 3)

# bias divider under the decoupling MIM: vb ends on the right
for name, length, centre in (("fine_rtop", 27.0, -62.6), ("fine_rbot", 33.0, -64.3)):
    top_cell.add(gdstk.Reference(kit[name], (length / 2, centre - 0.25), rotation=math.pi / 2))
    right, left = length / 2 + 0.28, -length / 2 - 0.28
    stack(top_cell, right, centre, 1, 2)
    rect(top_cell, M2, VB_X - 0.15, centre - 0.15, right + 0.15, centre + 0.15)
    stack(top_cell, VB_X, centre, 2, 3)
    if name == "fine_rtop":
        stack(top_cell, left, centre, 1, 2)
        rect(top_cell, M2, VDD_X - 0.15, centre - 0.15, left + 0.15, centre + 0.15)
        stack(top_cell, VDD_X, centre, 2, 4)
    else:
        rect(top_cell, M1, -BAR - 0.2, centre - 0.23, left + 0.13, centre + 0.23)
        stack(top_cell, -BAR, centre, 1, 5)

# ------------------------------------------------------------------ ports
label(top_cell, TM2, "tank_p", -SPINE[0] + 4.0, sum(BUS_IN) / 2)
label(top_cell, TM2, "tank_n", SPINE[0] - 4.0, sum(BUS_IN) / 2)
label(top_cell, M4, "vdd", VDD_X, BOTTOM + 0.2)
label(top_cell, M5, "vss", -BAR, BOTTOM + 0.4)

# ------------------------------------------------------------------ output
output = BUILD / "fine_array.gds"
library.write_gds(str(output))
print(f"fine_array: wrote {output.relative_to(ROOT)}, {len(top_cell.references)} references")
