# ==============================================================================
# flow.py: slack, rule and area figures of the routed logic
# ==============================================================================
import math
import re

SECTIONS = ("setup", "hold", "unconstrained", "limits", "counts", "end")
HEADER = ("corner", "liberty", "design", "parasitics")
LIMIT_COUNTS = ("max_slew_violations", "max_capacitance_violations", "max_fanout_violations")
COUNTS = LIMIT_COUNTS + ("antenna_violations",)
AREAS = ("die_area_um2", "cell_area_um2", "cell_count")

POWER_SECTIONS = ("annotation", "power", "end")
POWER_HEADER = ("corner", "liberty", "design", "parasitics", "activity", "scope")
NET_KINDS = ("annotated_nets", "clock_nets", "constant_nets", "propagated_nets", "undriven_nets")
ANNOTATION = ("ports", "registers", "annotated_registers", "nets") + NET_KINDS
POWER_GROUPS = ("Sequential", "Combinational", "Clock", "Macro", "Pad")
POWER_PARTS = ("internal", "switching", "leakage", "total")
POWER_CORNER = "typ"

NUMBER = r"[-+]?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?"
POWER_ROW = re.compile(rf"^(\w+)\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})%\s*$")
SLACK = re.compile(r"^\s*(-?\d+(?:\.\d+)?)\s+slack \((MET|VIOLATED)\)\s*$")
ROUTE_COUNT = re.compile(r"Number of violations = (\d+)\.?\s*$")
ROUTE_MARKER = re.compile(r"^\s*violation type:", flags=re.I)


class ReportError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Report layout
# ------------------------------------------------------------------------------

def sections(text, expected=SECTIONS, required=HEADER):
    """Header fields and the text of each ==== section of a report.tcl or power.tcl report."""
    names = re.findall(r"^==== (\S+)\s*$", text, flags=re.M)
    if tuple(names) != tuple(expected):
        raise ReportError(f"report sections {names} are not {list(expected)}, so the report is cut short or garbled")

    parts = re.split(r"^==== \S+\s*$", text, flags=re.M)
    header = {}
    for line in parts[0].splitlines():
        if line.strip():
            key, _, value = line.partition(" ")
            header[key] = value.strip()
    missing = [key for key in required if not header.get(key)]
    if missing:
        raise ReportError(f"report header lacks {', '.join(missing)}")
    return header, dict(zip(expected, parts[1:]))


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


def power_table(text):
    """Internal, switching, leakage and total power (W) of each group and the total of a report_power table."""
    if "(Watts)" not in text:
        raise ReportError("the power table gives no unit of Watts")
    rows = {}
    for line in text.splitlines():
        match = POWER_ROW.match(line)
        if match is None:
            continue
        name = match.group(1)
        if name in rows:
            raise ReportError(f"power row {name} is given twice")
        rows[name] = dict(zip(POWER_PARTS, (float(value) for value in match.groups()[1:5])))
    missing = [name for name in POWER_GROUPS + ("Total",) if name not in rows]
    if missing:
        raise ReportError(f"the power table lacks the rows {', '.join(missing)}")

    total = rows["Total"]
    for name, row in rows.items():
        if min(row.values()) < 0:
            raise ReportError(f"power row {name} holds a negative value")
        parts = row["internal"] + row["switching"] + row["leakage"]
        if not math.isclose(parts, row["total"], rel_tol=1e-3, abs_tol=1e-12):
            raise ReportError(f"power row {name} sums to {parts:.5g} W, not its total {row['total']:.5g} W")
    for part in POWER_PARTS:
        groups = sum(rows[name][part] for name in POWER_GROUPS)
        if not math.isclose(groups, total[part], rel_tol=1e-3, abs_tol=1e-12):
            raise ReportError(f"the groups' {part} power sums to {groups:.5g} W, not the total {total[part]:.5g} W")
    if total["total"] <= 0:
        raise ReportError("the total power is zero, so no activity reached the design")
    return rows


def power(text):
    """Power (mW) and annotated share of the routed logic from a power.tcl report."""
    header, parts = sections(text, POWER_SECTIONS, POWER_HEADER)
    if header["corner"] != POWER_CORNER:
        raise ReportError(f"the power report is of corner {header['corner']}, not {POWER_CORNER}")

    annotation = fields(parts["annotation"], ANNOTATION, count)
    if sum(annotation[name] for name in NET_KINDS) != annotation["nets"]:
        raise ReportError(f"the net kinds do not add up to the {annotation['nets']} nets")
    if not 0 < annotation["annotated_registers"] <= annotation["registers"]:
        raise ReportError(f"{annotation['annotated_registers']} of {annotation['registers']} registers "
                          "take their activity from the dump")
    if annotation["annotated_nets"] == 0:
        raise ReportError("no net takes its activity from the dump")

    rows = power_table(parts["power"])
    estimated = annotation["annotated_nets"] + annotation["propagated_nets"]
    return {
        "liberty": header["liberty"],
        "activity": header["activity"],
        "power_mw": rows["Total"]["total"] * 1e3,
        "internal_mw": rows["Total"]["internal"] * 1e3,
        "switching_mw": rows["Total"]["switching"] * 1e3,
        "leakage_mw": rows["Total"]["leakage"] * 1e3,
        "groups_mw": {name: rows[name]["total"] * 1e3 for name in POWER_GROUPS},
        "annotation": annotation,
        "annotated_nets_pct": 100.0 * annotation["annotated_nets"] / estimated,
        "annotated_registers_pct": 100.0 * annotation["annotated_registers"] / annotation["registers"],
    }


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
