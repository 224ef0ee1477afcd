# ==============================================================================
# simulate.py: cocotb runs of the logic bench under Icarus
# ==============================================================================
import json
import sys
from pathlib import Path

from .sources import BENCHES, ROOT, RTL, rtl_sources, tool

TOP = "khuren_bench"


def get_runner():
    from cocotb_tools.runner import get_runner as runner_for

    tool("iverilog")
    tool("vvp")
    return runner_for("icarus")


def build(folder, rtl=RTL, always=True):
    """Compile the bench and the logic into folder/sim_build.

    With always False an up-to-date build is kept, which lets a second
    process take the runner without compiling again.
    """
    runner = get_runner()
    sources = [str(path) for path in rtl_sources(rtl)] + [str(BENCHES / "khuren_bench.sv")]
    runner.build(sources=sources, hdl_toplevel=TOP, build_dir=str(Path(folder) / "sim_build"),
                 build_args=["-g2012"], always=always, log_file=str(Path(folder) / "build.log"))
    return runner


def run(runner, folder, modules, job=None, testcase=None, name="run", build_dir=None, results=None):
    """Run cocotb test modules in one simulator process; path of the results xml.

    job is written to folder/NAME.json and handed to the tests as KHUREN_JOB.
    """
    folder = Path(folder).resolve()
    build_dir = Path(build_dir or folder / "sim_build").resolve()
    results = Path(results or folder / "results").resolve()
    # The runner hands its own sys.path to the simulator as PYTHONPATH.
    for path in (str(BENCHES), str(ROOT)):
        if path not in sys.path:
            sys.path.insert(0, path)
    # Plugins of other packages add seconds to each simulator start.
    env = {"KHUREN_RESULTS": str(results), "PYTEST_DISABLE_PLUGIN_AUTOLOAD": "1"}
    results.mkdir(parents=True, exist_ok=True)
    if job is not None:
        path = folder / f"{name}.json"
        path.write_text(json.dumps(job, indent=1))
        env["KHUREN_JOB"] = str(path)
    return runner.test(test_module=modules, hdl_toplevel=TOP, build_dir=str(build_dir),
                       test_dir=str(folder), testcase=testcase, extra_env=env, seed=1,
                       results_xml=str(folder / f"{name}.xml"), log_file=str(folder / f"{name}.log"))
