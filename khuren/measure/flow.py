# ==============================================================================
# flow.py: slack, rule and area figures of the routed logic
# ==============================================================================
import re

SECTIONS = ("setup", "hold", "unconstrained", "limits", "counts", "end")
HEADER = ("corner", "liberty", "design", "parasitics")
LIMIT_COUNTS = ("max_slew_violations", "max_capacitance_violations", "max_fanout_violations")
COUNTS = LIMIT_COUNTS + ("antenna_violations",)
AREAS = ("die_area_um2", "cell_area_um2", "cell_count")

SLACK = re.compile(r"^\s*(-?\d+(?:\.\d+)?)\s+slack \((MET|VIOLATED)\)\s*$")
ROUTE_COUNT = re.compile(r"Number of violations = (\d+)\.?\s*$")
ROUTE_MARKER = re.compile(r"^\s*violation type:", flags=re.I)


class ReportError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Report layout
# ------------------------------------------------------------------------------

def sections(text):
    """Header fields and the text of each ==== section of a report.tcl report."""
    names = re.findall(r"^==== (\S+)\s*$", text, flags=re.M)
    if tuple(names) != SECTIONS:
        raise ReportError(f"report sections {names} are not {list(SECTIONS)}, so the report is cut short or garbled")

    parts = re.split(r"^==== \S+\s*$", text, flags=re.M)
    header = {}
    for line in parts[0].splitlines():
        if line.strip():
            key, _, value = line.partition(" ")
            header[key] = value.strip()
    missing = [key for key in HEADER if not header.get(key)]
    if missing:
        raise ReportError(f"report header lacks {', '.join(missing)}")
    return header, dict(zip(SECTIONS, parts[1:]))


def paths(text, kind):
    """Start, end and slack of each path in a report_checks listing of one kind (max or min)."""
    if re.search(r"^\s*No paths found\.", text, flags=re.M):
        raise ReportError(f"no {kind} paths were found, so nothing is constrained")

    blocks = re.split(r"^(?=Startpoint: )", text, flags=re.M)[1:]
    if not blocks:
        raise ReportError(f"no {kind} path in the report")
    found = []
    for block in blocks:
        start = re.search(r"^Startpoint: (.+)$", block, flags=re.M)
        end = re.search(r"^Endpoint: (.+)$", block, flags=re.M)
        path_type = re.search(r"^Path Type: (\S+)", block, flags=re.M)
        slacks = [SLACK.match(line) for line in block.splitlines()]
        slacks = [match for match in slacks if match]
        if not (start and end and path_type) or len(slacks) != 1:
            raise ReportError(f"a {kind} path in the report has no single start, end, type and slack")
        if path_type.group(1) != kind:
            raise ReportError(f"a path of type {path_type.group(1)} stands among the {kind} paths")
        slack = float(slacks[0].group(1))
        if (slack < 0) != (slacks[0].group(2) == "VIOLATED"):
            raise ReportError(f"slack {slack} is marked {slacks[0].group(2)}")
        found.append({"slack": slack, "start": start.group(1).strip(), "end": end.group(1).strip()})
    return found


def worst(found):
    """The path of least slack."""
    if not found:
        raise ReportError("no path to choose from")
    return min(found, key=lambda path: path["slack"])


def fields(text, names, kind=float):
    """Values of lines 'name value', each exactly once."""
    values = {}
    for name in names:
        lines = re.findall(rf"^{name} (\S+)\s*$", text, flags=re.M)
        if len(lines) != 1:
            raise ReportError(f"{name} is given {len(lines)} times, not once")
        try:
            values[name] = kind(lines[0])
        except ValueError:
            raise ReportError(f"{name} {lines[0]!r} is not a number") from None
    return values


def count(value):
    number = int(value)
    if number < 0:
        raise ValueError
    return number


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def timing(text, corner):
    """Worst setup and hold paths, limit counts and areas from one corner's report."""
    header, parts = sections(text)
    if header["corner"] != corner:
        raise ReportError(f"the report is of corner {header['corner']}, not {corner}")

    unconstrained = re.search(r"There (?:is|are) (\d+) unconstrained endpoints?", parts["unconstrained"])
    return {
        "corner": corner,
        "liberty": header["liberty"],
        "setup": worst(paths(parts["setup"], "max")),
        "hold": worst(paths(parts["hold"], "min")),
        "counts": fields(parts["counts"], COUNTS, count),
        "areas": fields(parts["counts"], AREAS),
        "unconstrained": int(unconstrained.group(1)) if unconstrained else 0,
    }


def route_violations(log, drc_report):
    """The detailed router's last violation count, checked against its DRC report."""
    counts = [ROUTE_COUNT.search(line) for line in log.splitlines()]
    counts = [int(match.group(1)) for match in counts if match]
    if not counts:
        raise ReportError("the detailed route log gives no violation count")
    if re.search(r"^\[ERROR", log, flags=re.M):
        raise ReportError("the detailed route log holds an error")
    if drc_report is None:
        raise ReportError("the detailed router wrote no DRC report")
    markers = sum(1 for line in drc_report.splitlines() if ROUTE_MARKER.match(line))
    if markers != counts[-1]:
        raise ReportError(f"the route log counts {counts[-1]} violations and its DRC report {markers}")
    return counts[-1]


def summary(slow, fast, route):
    """Sign-off figures from the slow and fast reports and the router's count."""
    limits = sum(report["counts"][name] for report in (slow, fast) for name in LIMIT_COUNTS)
    return {
        "setup_slack_ns": slow["setup"]["slack"],
        "hold_slack_ns": fast["hold"]["slack"],
        "route_violations": route,
        "antenna_violations": slow["counts"]["antenna_violations"],
        "limit_violations": limits,
        "violations": route + slow["counts"]["antenna_violations"] + limits,
    }
