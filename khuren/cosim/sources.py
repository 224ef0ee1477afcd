# ==============================================================================
# sources.py: RTL and bench sources of the logic simulations
# ==============================================================================
import os
import shutil
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
RTL = ROOT / "rtl"
BENCHES = ROOT / "benches" / "logic"
PACKAGE = "khuren_pkg.sv"
TOP = "khuren_logic.sv"

# pi_cosim wraps the filter for the transistor deck under Verilator only.
VERILATOR_ONLY = {"pi_cosim.sv"}


class ToolError(RuntimeError):
    pass


def rtl_sources(folder=RTL):
    folder = Path(folder)
    for name in (PACKAGE, TOP):
        if not (folder / name).is_file():
            raise ToolError(f"{folder / name} does not exist")
    others = sorted(path for path in folder.glob("*.sv") if path.name not in VERILATOR_ONLY | {PACKAGE})
    return [folder / PACKAGE] + others


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise ToolError(f"{name} is not on the PATH")
    return path


def run_folder(name):
    """$SIGNOFF_DIR under sign-off, build/run/verify/NAME otherwise."""
    folder = Path(os.environ["SIGNOFF_DIR"]) if os.environ.get("SIGNOFF_DIR") else ROOT / "build" / "run" / "verify" / name
    folder.mkdir(parents=True, exist_ok=True)
    return folder
