# ==============================================================================
# reset.py: Icarus reset test of the logic
# ==============================================================================
import argparse
import re
import resource
import subprocess
import sys
from pathlib import Path

from .sources import BENCHES, RTL, ToolError, rtl_sources, run_folder, tool

# Output bits in the bench's order, lowest first
OUTPUT_BITS = ([f"coarse[{k}]" for k in range(6)] + [f"fine[{k}]" for k in range(7)]
               + [f"dither[{k}]" for k in range(3)]
               + ["regulator_en", "bias_en", "dco_en", "div_rst_n", "locked", "lost_lock", "cal_fail"]
               + [f"reg_rdata[{k}]" for k in range(16)] + ["ref_lost"])
RUN_LIMIT = 600


class ResetError(RuntimeError):
    pass


def parse(log):
    """Names of the unknown output bits in a reset bench log."""
    mask = re.findall(r"^unknown mask ([01xz]+)\s*$", log, flags=re.M)
    if len(mask) != 1:
        raise ResetError("the reset bench printed no single unknown mask, so it did not finish")
    bits = mask[0]
    if len(bits) != len(OUTPUT_BITS) or set(bits) - {"0", "1"}:
        raise ResetError(f"unknown mask {bits!r} is not {len(OUTPUT_BITS)} bits of 0 and 1")
    if not re.search(r"^checked \d+ cycles", log, flags=re.M):
        raise ResetError("the reset bench printed no cycle count")
    return [OUTPUT_BITS[index] for index, bit in enumerate(reversed(bits)) if bit == "1"]


def simulate(folder, rtl=RTL):
    iverilog, vvp = tool("iverilog"), tool("vvp")
    image = Path(folder) / "reset_bench.vvp"
    sources = [str(path) for path in rtl_sources(rtl)] + [str(BENCHES / "reset_bench.sv")]
    build = subprocess.run([iverilog, "-g2012", "-s", "reset_bench", "-o", str(image)] + sources,
                           capture_output=True, text=True)
    (Path(folder) / "build.log").write_text(build.stdout + build.stderr)
    if build.returncode != 0:
        raise ToolError(f"iverilog failed:\n{build.stdout}{build.stderr}")
    run = subprocess.run([vvp, "-n", str(image)], capture_output=True, text=True, timeout=RUN_LIMIT)
    log = run.stdout + run.stderr
    (Path(folder) / "run.log").write_text(log)
    if run.returncode != 0:
        raise ToolError(f"vvp failed with code {run.returncode}:\n{log}")
    return log


def main():
    argparse.ArgumentParser(description="hold rst_n low with clocks running and count unknown outputs").parse_args()
    folder = run_folder("reset")
    try:
        log = simulate(folder)
        unknown = parse(log)
    except (ToolError, ResetError, subprocess.TimeoutExpired) as error:
        print(f"reset test cannot run: {error}", file=sys.stderr)
        return 1

    for line in log.splitlines():
        if line.startswith("unknown bit"):
            index = int(line.split()[2])
            print(f"{OUTPUT_BITS[index]}: {line}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.2f}")
    print(f"unknown_outputs = {len(unknown)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
