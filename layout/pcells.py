# ==============================================================================
# pcells.py: kit device cells for the bank layouts
# ==============================================================================
# Run by KLayout, which holds the kit's SG13_dev PCell library:
#   klayout -zz -r layout/pcells.py -rd devices=LIST.json -rd out=DEVICES.gds
# LIST.json is [{"name": cell, "pcell": "cmim", "params": {"w": "3.62u", ...}}, ...].
import json

import pya

# ------------------------------------------------------------------ inputs
with open(devices) as handle:  # noqa: F821 (set by -rd)
    wanted = json.load(handle)
library = pya.Library.library_by_name("SG13_dev")
if library is None:
    raise SystemExit("pcells: the SG13_dev library is missing; set KLAYOUT_PATH to the kit's klayout folder")

# ------------------------------------------------------------------ variants
layout = pya.Layout()
layout.technology_name = "sg13g2"
for device in wanted:
    if library.layout().pcell_declaration(device["pcell"]) is None:
        raise SystemExit(f"pcells: no PCell {device['pcell']} in SG13_dev")
    variant = layout.create_cell(device["pcell"], "SG13_dev", {key: str(value) for key, value in device["params"].items()})
    if variant is None or variant.bbox().empty():
        raise SystemExit(f"pcells: {device['pcell']} {device['params']} gave no geometry")

    # static copy under the wanted name
    static = layout.create_cell(device["name"])
    static.copy_tree(variant)

# ------------------------------------------------------------------ output
keep = {device["name"] for device in wanted}
for cell in list(layout.each_top_cell()):
    if layout.cell(cell).name not in keep:
        layout.delete_cell(cell)
layout.write(out)  # noqa: F821 (set by -rd)
