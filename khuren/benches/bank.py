#!/usr/bin/env python3
# ==============================================================================
# bank.py: Q and loss of one tuning bank at 4.0 GHz
# ==============================================================================
import argparse
import os
import resource
import sys
from pathlib import Path

from khuren import spice
from khuren.measure.bank import admittance, capacitance, parallel_resistance, quality, rows, worst
from khuren.measure.edges import MeasurementError

FREQUENCY = 4.0e9
BANKS = {
    "coarse": {"cell": "coarse_bank", "line": "c", "bits": 6},
    "fine":   {"cell": "fine_array",  "line": "f", "bits": 7},
}


# ------------------------------------------------------------------ deck

def deck(bank, header, netlist):
    """One ngspice session that steps every code with alter and prints the port currents."""
    cell, line, bits = (BANKS[bank][key] for key in ("cell", "line", "bits"))
    lines = [f"* bank bench: {cell} alone across tank_p and tank_n", header, netlist,
             "* supplies", "Vvdd   vdd    0  dc {vdd}", "", "* code lines"]
    lines += [f"V{line}{bit}    {line}{bit}     0  dc 0" for bit in range(bits)]

    # The MIMs block the tank DC, but the ports still sit at the DCO common
    # mode, so an extracted junction or well tap to the tank sees its own bias.
    lines += ["", "* tank ports at the DCO common mode, 1 V differential",
              "Vtp    tank_p 0  dc {vreg} ac 0.5",
              "Vtn    tank_n 0  dc {vreg} ac 0.5 180",
              f"Xbank  tank_p tank_n {' '.join(f'{line}{bit}' for bit in range(bits))} vdd 0 {cell}",
              "", ".control", "op", "let supply = v(vdd)", "set vddvalue = $&supply", "destroy all",
              "let code = 0", f"while code < {2 ** bits}"]
    for bit in range(bits):
        lines += [f"  let high = (floor(code/{2 ** bit}) - 2*floor(code/{2 ** (bit + 1)})) * $vddvalue",
                  f"  alter V{line}{bit} dc = $&high"]
    lines += [f"  ac lin 1 {FREQUENCY:.6e} {FREQUENCY:.6e}",
              "  let ipr = real(i(Vtp))", "  let ipi = imag(i(Vtp))",
              "  let inr = real(i(Vtn))", "  let ini = imag(i(Vtn))",
              "  echo row $&code $&ipr $&ipi $&inr $&ini",
              "  destroy all", "  let code = code + 1", "end", ".endc", ".end", ""]
    return "\n".join(lines)


# ------------------------------------------------------------------ bench

def bench(bank, corner, folder):
    codes = range(2 ** BANKS[bank]["bits"])
    full = codes[-1]
    log = spice.run(deck(bank, spice.header(corner), spice.netlist(extracted=False)), folder, bank)
    currents = rows(log, codes)
    y = {code: admittance(*currents[code]) for code in codes}
    q = {code: float(quality(y[code])) for code in codes}
    rp = {code: float(parallel_resistance(y[code])) / 1e3 for code in codes}

    with open(Path(folder, f"{bank}.csv"), "w") as handle:
        handle.write("code,g_us,c_ff,q,rp_kohm\n")
        for code in codes:
            handle.write(f"{code},{y[code].real * 1e6:.6g},{capacitance(y[code], FREQUENCY) * 1e15:.6g},"
                         f"{q[code]:.6g},{rp[code]:.6g}\n")

    figures = {}
    if bank == "coarse":
        figures["q_min_code"], figures["q_min"] = worst(q)
    else:
        figures["rp_min_code"], figures["rp_min_kohm"] = worst(rp)
    figures |= {
        "q_code0": q[0], f"q_code{full}": q[full],
        "rp_code0_kohm": rp[0], f"rp_code{full}_kohm": rp[full],
        "c_code0_ff": float(capacitance(y[0], FREQUENCY)) * 1e15,
        "c_full_ff": float(capacitance(y[full], FREQUENCY)) * 1e15,
    }
    return figures


def main():
    parser = argparse.ArgumentParser(description="Q and loss of one tuning bank at 4.0 GHz")
    parser.add_argument("--bank", choices=sorted(BANKS), required=True)
    parser.add_argument("--corner", default="tt")
    args = parser.parse_args()
    corner = os.environ.get("SIGNOFF_CORNER") or args.corner
    folder = os.environ.get("SIGNOFF_DIR") or str(spice.ROOT / "build" / "run" / "bank" / f"{args.bank}_{corner}")
    Path(folder).mkdir(parents=True, exist_ok=True)

    try:
        figures = bench(args.bank, corner, folder)
    except (spice.SimulationError, MeasurementError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2

    print(f"# {BANKS[args.bank]['cell']} at {corner}, "
          f"{'netlist from signoff' if os.environ.get('SIGNOFF_NETLIST') else 'schematic'}")
    if args.bank == "fine":
        print("# the varactor card (rfmode=0) has no channel loss, so rp is optimistic")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"cpu_s = {resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
