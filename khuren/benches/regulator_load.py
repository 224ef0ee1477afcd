#!/usr/bin/env python3
# ==============================================================================
# regulator_load.py: vdda through the load enables and en falling
# ==============================================================================
import argparse
import re
import sys
from pathlib import Path

from khuren import spice
from khuren.benches import report
from khuren.measure import regulator as measure
from khuren.measure.edges import MeasurementError

DECK = spice.ROOT / "benches" / "regulator" / "load.sp"
COIL = spice.ROOT / "circuits" / "coil.sp"

T_BIAS = 8e-6
T_DCO = 10e-6
T_RELEASE = 14e-6
T_EN_FALL = 22e-6
BAND = 0.01                         # of the final value
ALL_ON = (13.5e-6, 13.95e-6)
BIAS_END = (T_DCO - 150e-9, T_DCO - 50e-9)
COLUMNS = ["time", "v(vdda)", "iload", "idco", "idiv1", "idiv2", "ic2c", "iout", "itail", "tank", "held", "buf", "v(clk_out)"]
IBIAS = ("idco", "idiv1", "idiv2", "ic2c", "iout")


# ------------------------------------------------------------------ deck

def coil_resistance(text=None):
    """Winding resistance of one half of the coil, from its tap to the tank node."""
    text = COIL.read_text() if text is None else text
    found = re.findall(r"(?mi)^\s*R[pn]\s+\S+\s+\S+\s+([0-9.]+)\s*$", text)
    if len(found) != 2 or found[0] != found[1]:
        raise MeasurementError("the coil does not hold two equal winding resistors Rp and Rn")
    return float(found[0])


def held_divider(netlist):
    """cml_div2 with its clock DC coupled, as cml_div2_held."""
    block = re.search(r"(?ms)^\.subckt cml_div2 .*?^\.ends cml_div2\b", netlist)
    if not block:
        raise MeasurementError("the netlist holds no cml_div2")
    text = re.sub(r"(?m)^\.subckt cml_div2 ", ".subckt cml_div2_held ", block.group(0))
    text = re.sub(r"(?m)^\.ends cml_div2\b", ".ends cml_div2_held", text)
    text, count = re.subn(r"(?m)^x(c[pn])\s+(in[pn])\s+(c[pn])\s+cap_cmim\b.*$", r"r\1 \2 \3 1", text)
    if count != 2:
        raise MeasurementError("cml_div2 does not hold the two clock coupling capacitors xcp and xcn")
    return text + "\n"


def deck(header):
    netlist = spice.netlist(extracted=False)
    body = DECK.read_text().replace(".param rcoil=1.27", f".param rcoil={coil_resistance():.6g}")
    return f"* regulator load transient\n{header}\n{netlist}\n{held_divider(netlist)}\n{body}"


# ------------------------------------------------------------------ figures

def figures(folder):
    table = dict(zip(COLUMNS, measure.read_table(Path(folder) / "load.txt", COLUMNS)))
    time, vdda = table["time"], table["v(vdda)"]
    found = {
        "load_min_v": measure.lowest(time, vdda, T_BIAS, T_EN_FALL),
        "load_max_v": measure.highest(time, vdda, T_BIAS, time[-1]),
        "load_ma": measure.mean(time, table["iload"], *ALL_ON) * 1e3,
        "tail_ma": measure.mean(time, table["itail"], *ALL_ON) * 1e3,
    }

    # Settling after each enable. The outputs are judged against their level
    # at the end of the BIAS state, because vdda is still moving there and the
    # outputs follow it.
    for name in IBIAS:
        found[f"{name}_ua"] = measure.mean(time, table[name], *ALL_ON) * 1e6
        final = measure.mean(time, table[name], *BIAS_END)
        found[f"{name}_settle_us"] = measure.entry_time(time, table[name], T_BIAS, BIAS_END[1], final, BAND) * 1e6
    found["tail_settle_us"] = measure.entry_time(time, table["itail"], T_DCO, ALL_ON[1],
                                                 found["tail_ma"] * 1e-3, BAND) * 1e6

    # Static blocks
    found["points"] = float(time.size)
    found["converter_v"] = measure.mean(time, table["v(clk_out)"], *ALL_ON)
    for name in ("tank", "held", "buf"):
        found[f"{name}_pp_mv"] = measure.swing(time, table[name], T_DCO + 1e-6, T_RELEASE - 50e-9) * 1e3
    return found


def run(header, folder):
    folder = Path(folder)
    spice.run(deck(header), folder, "load")
    return figures(folder)


def main():
    parser = argparse.ArgumentParser(description="vdda through the load enables and en falling")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--out", help="run folder (default build/run/load/<corner>)")
    args = parser.parse_args()
    folder = Path(args.out or spice.ROOT / "build" / "run" / "load" / args.corner)
    return report(lambda: run(spice.header(args.corner), folder))

if __name__ == "__main__":
    sys.exit(main())
