# ==============================================================================
# regulated.py: the regulator and its reference in block benches
# ==============================================================================
import os
import re
import tempfile
from pathlib import Path

from khuren import spice
from khuren.benches import regulator
from khuren.measure.edges import MeasurementError

SUPPLY = ["Vin     vin     0       {vin}",
          "Xbg     vin en vref 0 bandgap",
          "Xreg    vin vdda vdda en vref pgood vdd 0 regulator"]
DIRECT = ["Vdda    vdda    0       {vreg}"]

BLOCK = re.compile(r"(?ms)^\* -+ regulated supply\n.*?^\* -+ end of regulated supply\n")


def body(text, regulated=True):
    """A testbench body with its marked supply block filled, through the regulator or from vreg."""
    lines = SUPPLY if regulated else DIRECT
    block = "* ------------------------------------------------------------------ supply\n" + "\n".join(lines) + "\n"
    result, count = BLOCK.subn(lambda _: block, text)
    if count != 1:
        raise MeasurementError(f"the testbench holds {count} marked supply blocks, not one")
    return result


def seeds(header, folder, load_ohm=190.0):
    """.nodeset lines of the regulator and its reference, from a start-up run from en.

    The bandgap and the regulator's bias cell each have a dead state at zero
    current, so Newton alone can land there.
    """
    folder = Path(folder)
    spice.run(regulator.startup_deck(header, load_ohm), folder, "startup")
    lines = [line for line in regulator.seeds(folder / "startup.raw") if "v(sense)" not in line]
    if not any(line.startswith(".nodeset v(vdda)=") for line in lines):
        raise MeasurementError(f"{folder}: the start-up run holds no vdda")
    return lines


_FOUND = {}


def bench_seeds(header, hold=True):
    """seeds() as .nodeset lines, and as .ic lines too with hold, once a header and process, in a folder of the run that asks.

    As .nodeset the seeds still left Newton failing on the DCO testbench, and
    the transient op that ngspice then falls back on took 8 CPU-s a run. Held
    as .ic, the operating point of every tran converges by gmin stepping, and
    the .nodeset lines still guide a plain op.
    A held vdda no longer follows a step of vin, so a run that steps vin
    takes the .nodeset form.
    """
    if header not in _FOUND:
        base = os.environ.get("SIGNOFF_DIR") or os.environ.get("TMPDIR") or "/tmp"
        Path(base).mkdir(parents=True, exist_ok=True)
        folder = tempfile.mkdtemp(prefix="regulator_start_", dir=base)
        _FOUND[header] = seeds(header, folder)
    if not hold:
        return _FOUND[header]
    return _FOUND[header] + [line.replace(".nodeset", ".ic", 1) for line in _FOUND[header] if held(line)]


def held(line):
    """A node of the regulator's own netlist, not one inside a kit device's model."""
    node = line.split("v(", 1)[1].split(")", 1)[0]
    return node.count(".") <= 1


def vdda_level(lines):
    """vdda of the start-up run, from its seed lines."""
    found = [float(line.split("=", 1)[1]) for line in lines if line.startswith((".nodeset v(vdda)=", ".ic v(vdda)="))]
    if not found:
        raise MeasurementError("the regulator seeds hold no vdda")
    return found[0]
