# ==============================================================================
# activity.py: switching activity of the logic in TRACK
# ==============================================================================
import json
import re
import subprocess
import sys
from pathlib import Path

from .sources import BENCHES, ROOT, ToolError, rtl_sources, tool

TOP = "activity_bench"
SCOPE = ("activity_bench", "bench", "dut")
CORNER = "tt"
SEED = 1
TRACK_CYCLES = 2000
REF_PS = 8000
VCD = "activity.vcd"
WIDE_VCD = "track.vcd"
RESULT = "activity.result.json"
TABLE = "activity.txt"

# Scopes whose variables are hardware; task and function locals are not.
HARDWARE_SCOPES = {"module", "begin", "fork"}
SIGNALS = {"wire", "reg"}
TIMESCALES = {"fs": 1e-3, "ps": 1.0, "ns": 1e3, "us": 1e6}


class ActivityError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Simulation
# ------------------------------------------------------------------------------

def runner():
    """Icarus runner that lets the bench write its own dump."""
    from cocotb_tools.runner import Icarus

    tool("iverilog")
    tool("vvp")

    # The stock runner passes -none to vvp unless it records waves itself,
    # and -none silences $dumpfile.
    class Dumping(Icarus):
        def _test_command(self):
            return [[word for word in command if word != "-none"] for command in super()._test_command()]

    return Dumping()


def simulate(folder, cycles=TRACK_CYCLES, seed=SEED, corner=CORNER):
    """Cold start at corner, then dump cycles of TRACK into folder; the run's result."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    for stale in (VCD, WIDE_VCD, RESULT, TABLE):
        (folder / stale).unlink(missing_ok=True)

    icarus = runner()
    sources = [str(path) for path in rtl_sources()] + [str(BENCHES / name) for name in ("khuren_bench.sv", f"{TOP}.sv")]
    try:
        icarus.build(sources=sources, hdl_toplevel=TOP, build_dir=str(folder / "sim_build"), build_args=["-g2012"],
                     always=True, log_file=str(folder / "build.log"))
    except subprocess.CalledProcessError as error:
        raise ActivityError(f"the activity bench does not build ({error}), see {folder / 'build.log'}") from None

    # The runner hands its own sys.path to the simulator as PYTHONPATH.
    for path in (str(BENCHES), str(ROOT)):
        if path not in sys.path:
            sys.path.insert(0, path)
    job = {"cycles": int(cycles), "seed": int(seed), "corner": corner, "result": str(folder / RESULT)}
    (folder / "activity.json").write_text(json.dumps(job, indent=1))
    env = {"KHUREN_JOB": str(folder / "activity.json"), "PYTEST_DISABLE_PLUGIN_AUTOLOAD": "1"}
    try:
        icarus.test(test_module="test_activity", hdl_toplevel=TOP, build_dir=str(folder / "sim_build"),
                    test_dir=str(folder), extra_env=env, seed=seed, results_xml=str(folder / "activity.xml"),
                    log_file=str(folder / "activity.log"))
    except subprocess.CalledProcessError as error:
        raise ActivityError(f"the activity run stopped ({error}), see {folder / 'activity.log'}") from None

    path = folder / RESULT
    if not path.is_file():
        raise ActivityError(f"the activity run left no result, see {folder / 'activity.log'}")
    result = json.loads(path.read_text())
    failed = [f"{check['label']} ({check['detail']})" for check in result["checks"] if not check["passed"]]
    if failed or not result["checks"]:
        raise ActivityError("the activity run failed: " + ("; ".join(failed) or "no checks ran"))
    span = result["window_end_ps"] - result["window_start_ps"]
    if span != int(cycles) * REF_PS:
        raise ActivityError(f"the dump window spans {span} ps, not {cycles} reference cycles")
    return result


# ------------------------------------------------------------------------------
# Dump reading
# ------------------------------------------------------------------------------

def _bits(reference, width):
    """Bit names of a variable, most significant first as the dump writes them."""
    match = re.fullmatch(r"(.+?)\s*\[(-?\d+):(-?\d+)\]", reference)
    if match is None:
        if width != 1:
            raise ActivityError(f"variable {reference} of width {width} has no range")
        return [reference]
    name, left, right = match.group(1), int(match.group(2)), int(match.group(3))
    step = -1 if left >= right else 1
    indices = list(range(left, right + step, step))
    if len(indices) != width:
        raise ActivityError(f"variable {reference} declares width {width}")
    return [f"{name}[{index}]" for index in indices]


def _vector(value, width):
    """Bits of a binary vector value, extended on the left as the dump format says."""
    value = value.lower()
    if not value or len(value) > width or set(value) - set("01xz"):
        raise ActivityError(f"vector value b{value} does not fit {width} bits")
    fill = value[0] if value[0] in "xz" else "0"
    return fill * (width - len(value)) + value


class _Count:
    __slots__ = ("value", "time", "first", "high", "transitions")

    def __init__(self):
        self.value = None
        self.time = None
        self.first = None
        self.high = 0
        self.transitions = 0.0

    def change(self, time, value):
        if self.value is None:
            self.first = time
        else:
            if self.value == "1":
                self.high += time - self.time
            if value != self.value:
                self.transitions += 0.5 if {value, self.value} & {"x", "z"} else 1.0
        self.value = value
        self.time = time


def toggles(lines, scope=SCOPE):
    """Transitions and high time of every signal bit below scope in a VCD.

    Bit names are joined with dots below scope, as a flattened netlist names
    them. Transitions to or from x or z count one half. Only the last value
    of a bit at a time step counts, so zero-delay glitches are dropped.
    Returns ({name: (transitions, high_ps)}, start_ps, end_ps).
    """
    scope = tuple(scope)
    stack = []
    bits_of = {}
    unit_ps = None
    pending = {}
    counts = {}
    time = None
    start = None
    in_definitions = True
    skip_to_end = False
    words = (word for line in lines for word in line.split())

    def flush():
        for bit, value in pending.items():
            counts[bit].change(time, value)
        pending.clear()

    for word in words:
        if skip_to_end:
            skip_to_end = word != "$end"
            continue
        if in_definitions:
            if word == "$scope":
                kind, name, _ = next(words), next(words), next(words)
                stack.append((kind, name))
            elif word == "$upscope":
                stack.pop()
                next(words)
            elif word == "$timescale":
                text = ""
                for part in words:
                    if part == "$end":
                        break
                    text += part
                match = re.fullmatch(r"(1|10|100)(fs|ps|ns|us)", text)
                if match is None:
                    raise ActivityError(f"timescale {text!r} is not understood")
                unit_ps = int(match.group(1)) * TIMESCALES[match.group(2)]
            elif word == "$var":
                fields = []
                for part in words:
                    if part == "$end":
                        break
                    fields.append(part)
                kind, width, code, reference = fields[0], int(fields[1]), fields[2], " ".join(fields[3:])
                names = [name for _, name in stack]
                if kind not in SIGNALS or tuple(names[:len(scope)]) != scope:
                    continue
                if any(scope_kind not in HARDWARE_SCOPES for scope_kind, _ in stack):
                    continue
                prefix = ".".join(names[len(scope):])
                bits = [f"{prefix}.{bit}" if prefix else bit for bit in _bits(reference, width)]
                bits_of.setdefault(code, []).append(bits)
                for bit in bits:
                    counts[bit] = _Count()
            elif word == "$enddefinitions":
                in_definitions = False
                next(words)
            elif word in ("$date", "$version", "$comment"):
                skip_to_end = True
            else:
                raise ActivityError(f"unexpected {word!r} among the dump's definitions")
            continue

        if word.startswith("#"):
            try:
                stamp = int(word[1:])
            except ValueError:
                raise ActivityError(f"time stamp {word!r} is not a number") from None
            if time is not None and stamp < time:
                raise ActivityError(f"time runs back from {time} to {stamp}")
            flush()
            time = stamp
            if start is None:
                start = stamp
        elif word in ("$dumpall", "$comment") and time is None:
            skip_to_end = True
        elif word in ("$dumpvars", "$dumpall", "$end"):
            continue
        elif word.startswith("$"):
            raise ActivityError(f"{word} in the dump's values cannot be read as activity")
        elif word[0] in "bB":
            code = next(words, None)
            if code is None:
                raise ActivityError("the dump ends inside a vector value")
            if time is None:
                raise ActivityError("a value comes before the first time stamp")
            for bits in bits_of.get(code, ()):
                for bit, value in zip(bits, _vector(word[1:], len(bits))):
                    pending[bit] = value
        elif word[0] in "01xzXZ":
            if time is None:
                raise ActivityError("a value comes before the first time stamp")
            for bits in bits_of.get(word[1:], ()):
                if len(bits) != 1:
                    raise ActivityError(f"scalar value {word} given to a vector")
                pending[bits[0]] = word[0].lower()
        elif word[0] in "rRsS":
            next(words, None)
        else:
            raise ActivityError(f"value {word!r} cannot be read")

    if unit_ps is None:
        raise ActivityError("the dump gives no timescale")
    if not counts:
        raise ActivityError(f"the dump holds no signal below {'.'.join(scope)}")
    if time is None or time == start:
        raise ActivityError("the dump spans no time")
    flush()
    unset = [bit for bit, count in counts.items() if count.first != start]
    if unset:
        raise ActivityError(f"{len(unset)} bits have no value at the start of the dump, {unset[0]} first")

    result = {}
    for bit, count in counts.items():
        high = count.high + (time - count.time if count.value == "1" else 0)
        result[bit] = (count.transitions, high * unit_ps)
    return result, start * unit_ps, time * unit_ps


def widen(lines, out):
    """Copy a VCD with every vector value written at its full width.

    OpenSTA's read_vcd gives a one-character vector value such as b1 to
    every bit, where the format extends it with zeros, and Icarus writes
    vectors without their leading zeros.
    """
    widths = {}
    in_definitions = True
    for line in lines:
        if in_definitions:
            for match in re.finditer(r"\$var\s+\S+\s+(\d+)\s+(\S+)\s", line):
                widths[match.group(2)] = int(match.group(1))
            if "$enddefinitions" in line:
                in_definitions = False
            out.write(line)
            continue
        words = line.split()
        if len(words) == 2 and words[0][0] in "bB":
            width = widths.get(words[1])
            if width is None:
                raise ActivityError(f"vector value {line.strip()!r} names no variable")
            line = f"b{_vector(words[0][1:], width)} {words[1]}\n"
        elif words and words[0][0] in "bB":
            raise ActivityError(f"vector value {line.strip()!r} is not one value and one name")
        out.write(line)
    if in_definitions:
        raise ActivityError("the dump has no end of definitions")


def densities(counts, start_ps, end_ps):
    """Transitions a nanosecond and share of time high of every bit."""
    span = end_ps - start_ps
    if span <= 0:
        raise ActivityError(f"the window spans {span} ps")
    return {bit: (transitions / span * 1e3, high / span) for bit, (transitions, high) in counts.items()}


def write_table(path, activity):
    """One line a bit: name, transitions a nanosecond, duty."""
    lines = [f"{bit} {density:.9g} {duty:.6f}" for bit, (density, duty) in sorted(activity.items())]
    Path(path).write_text("\n".join(lines) + "\n")


def track_activity(folder, cycles=TRACK_CYCLES):
    """Dump a TRACK window, write its table and a VCD for OpenSTA; (vcd, table, run result, activity)."""
    folder = Path(folder).resolve()
    try:
        result = simulate(folder, cycles)
    except ToolError as error:
        raise ActivityError(str(error)) from error
    vcd = folder / VCD
    if not vcd.is_file():
        raise ActivityError(f"the activity run wrote no {vcd}")
    with vcd.open() as lines:
        counts, start, end = toggles(lines)
    if (start, end) != (result["window_start_ps"], result["window_end_ps"]):
        raise ActivityError(f"the dump spans {start:.0f} to {end:.0f} ps, the window "
                            f"{result['window_start_ps']} to {result['window_end_ps']} ps")
    activity = densities(counts, start, end)
    write_table(folder / TABLE, activity)
    with vcd.open() as lines, (folder / WIDE_VCD).open("w") as out:
        widen(lines, out)
    return folder / WIDE_VCD, folder / TABLE, result, activity
