# ==============================================================================
# spice.py: corner headers and batch ngspice runs
# ==============================================================================
import os
import re
import subprocess
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "khuren.limits.toml"
CONFIG = ROOT / "signoff" / "khuren.toml"
MODELS = "ihp-sg13g2/libs.tech/ngspice/models"
OSDI = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")


class SimulationError(RuntimeError):
    pass


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root or not Path(root, MODELS).is_dir():
        raise SimulationError("PDK_ROOT does not hold ihp-sg13g2")
    return root


def corners():
    """Corners of the locked limits, by name."""
    table = tomllib.loads(LIMITS.read_text())
    found = {}
    for entry in table["corner"]:
        found[entry["name"]] = {
            "process": entry["process"], "vdd": entry["vdd"], "temp": entry["temp"],
            "res": entry.get("res", "typ"), "cap": entry.get("cap", "typ"), "hbt": entry.get("hbt", "typ"),
            "params": dict(entry.get("params", {})),
        }
    return found


# Crossings of the locked corners, run by hand outside sign-off. Passives and
# HBT take the kit's wcs and bcs sections.
CROSSINGS = {
    "slow_cold":    dict(process="ss", res="wcs", cap="wcs", hbt="wcs", vdd=1.14, temp=-40,
                         params={"vin": 3.135, "vreg": 2.45}),
    "fast_hot_low": dict(process="ff", res="bcs", cap="bcs", hbt="bcs", vdd=1.14, temp=125,
                         params={"vin": 3.135, "vreg": 2.45}),
    "ss_bcs":       dict(process="ss", res="bcs", cap="bcs", hbt="wcs", vdd=1.14, temp=125,
                         params={"vin": 3.135, "vreg": 2.45}),
    "ff_wcs":       dict(process="ff", res="wcs", cap="wcs", hbt="bcs", vdd=1.26, temp=-40,
                         params={"vin": 3.465, "vreg": 2.55}),
}


def corner(name):
    """A locked corner, or one of the crossings run outside sign-off."""
    table = corners()
    if name in table:
        return table[name]
    if name in CROSSINGS:
        return {key: (dict(value) if isinstance(value, dict) else value) for key, value in CROSSINGS[name].items()}
    raise SimulationError(f"no corner named {name!r}")


def header(name, seed=None):
    """Model, temperature and parameter lines of one corner, as the sign-off header writes them."""
    env = os.environ.get("SIGNOFF_HEADER")
    if env and os.environ.get("SIGNOFF_CORNER") == name:
        return Path(env).read_text()
    c = corner(name)
    folder = f"{pdk_root()}/{MODELS}"
    end = "_mismatch" if seed else ""
    sections = {"MOSlv": f"mos_{c['process']}{end}", "MOShv": f"mos_{c['process']}{end}",
                "RES": f"res_{c['res']}{end}", "CAP": f"cap_{c['cap']}{end}", "HBT": f"hbt_{c['hbt']}{end}",
                "DIO": f"dio_{c['process'] if c['process'] in ('ss', 'ff') else 'tt'}"}
    lines = [f".lib {folder}/corner{part}.lib {section}" for part, section in sections.items()]
    lines += [f".include {folder}/sg13g2_bondpad.lib",
              f".option seed={seed or 1}",
              f".temp {c['temp']}", f".param vdd={c['vdd']}"]
    lines += [f".param {key}={value}" for key, value in c["params"].items()]
    lines += [f'.include "{ROOT / path}"' for path in spice_includes()]
    return "\n".join(lines) + "\n"


def spice_includes():
    if not CONFIG.exists():
        return ["circuits/coil.sp"]
    return tomllib.loads(CONFIG.read_text()).get("spice", {}).get("include", [])


def extracted_views():
    """Extracted netlists that the sign-off configuration names, by cell."""
    if not CONFIG.exists():
        return {}
    cells = tomllib.loads(CONFIG.read_text()).get("cell", [])
    return {cell["name"]: ROOT / cell["extracted"] for cell in cells if "extracted" in cell}


def netlist(extracted=True):
    """Every circuit of the project for runs outside sign-off, drawn banks extracted."""
    env = os.environ.get("SIGNOFF_NETLIST")
    if env:
        return Path(env).read_text()
    skip = {ROOT / path for path in spice_includes()}
    views = extracted_views() if extracted else {}
    for cell, path in views.items():
        if not path.exists():
            raise SimulationError(f"no extracted netlist {path} of {cell}: run make layout first")
    stdcells = f"{pdk_root()}/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    parts = [f".include {stdcells}"]
    for path in sorted((ROOT / "circuits").glob("*.sp")):
        if path not in skip:
            parts.append((views.get(path.stem) or path).read_text())
    return "\n".join(parts) + "\n"


def source(text=None):
    """Source label of a netlist: the schematic, with the drawn banks extracted where they are."""
    text = netlist() if text is None else text
    return "schematic, banks extracted" if re.search(r"extracted by (Magic|the project)", text) else "schematic"


def write_init(folder):
    """A .spiceinit beside the deck: one thread, the kit's compiled models."""
    osdi = [f"osdi {pdk_root()}/ihp-sg13g2/libs.tech/ngspice/osdi/{name}" for name in OSDI]
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10", *osdi]
    Path(folder, ".spiceinit").write_text("\n".join(lines) + "\n")


_ERROR = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|Timestep too small|"
                    r"no such command|Unable to open input file|^Too (few|many) parameters for subcircuit", re.M)


def run(deck, folder, name="run", timeout=None):
    """Run one deck in batch mode in its own folder and return the log text."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    write_init(folder)
    path = folder / f"{name}.sp"
    if not deck.startswith("*"):
        deck = f"* {name}\n" + deck
    path.write_text(deck)
    env = dict(os.environ, SPICE_USERINIT_DIR=str(folder), PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, env=env, capture_output=True, text=True,
                          timeout=timeout)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    bad = [line for line in log.splitlines() if _ERROR.search(line)]
    if done.returncode != 0 or bad:
        raise SimulationError(f"ngspice failed in {path}: {(bad or [log[-400:]])[0]}")
    return log


def values(log):
    """Figures printed as 'name = number' by .meas, print or echo."""
    found = {}
    for key, number in re.findall(r"(?m)^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)", log):
        found[key.lower()] = float(number)
    return found
