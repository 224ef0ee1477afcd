# ==============================================================================
# test_flow_bench.py: slack, rule and area figures of the routed logic
# ==============================================================================
import io
import json

import pytest

from khuren.benches import flow as bench
from khuren.cosim import activity
from khuren.measure import flow


def path(slack, kind="max", start="control.band[5]$_DFFE_NN1P_", end="control.state[2]$_DFFE_NN0P_/D"):
    verdict = "VIOLATED" if slack < 0 else "MET"
    return f"""Startpoint: {start}
            (falling edge-triggered flip-flop clocked by ref_clk)
Endpoint: {end}
            (falling edge-triggered flip-flop clocked by ref_clk)
Path Group: ref_clk
Path Type: {kind}

Fanout     Cap    Slew   Delay    Time   Description
-----------------------------------------------------------------------------
                          4.000    4.000   clock ref_clk (fall edge)
                          1.012    5.012   clock network delay (propagated)
                                   9.500   data arrival time

                          8.000   12.000   clock ref_clk (fall edge)
                                  11.800   data required time
-----------------------------------------------------------------------------
                                  11.800   data required time
                                  -9.500   data arrival time
-----------------------------------------------------------------------------
                        {slack:9.3f}   slack ({verdict})


"""


def report(corner="slow", setup=(-0.210, 0.350), hold=(0.120, 0.045), counts=None, areas=None, drop=None):
    counts = counts or {"max_slew_violations": 2, "max_capacitance_violations": 1,
                        "max_fanout_violations": 3, "antenna_violations": 4}
    areas = areas or {"die_area_um2": "640000.0", "cell_area_um2": "346446.5", "cell_count": "32601"}
    parts = {
        "header": f"corner {corner}\nliberty /kit/sg13g2_stdcell_{corner}.lib\ndesign 6_final.odb\nparasitics 6_final.spef\n",
        "setup": "".join(path(slack, "max") for slack in setup),
        "hold": "".join(path(slack, "min") for slack in hold),
        "unconstrained": "Warning: There are 12 unconstrained endpoints.\n",
        "limits": "max slew\n\nPin Limit Slew Slack\n",
        "counts": "".join(f"{name} {value}\n" for name, value in {**counts, **areas}.items()),
        "end": "",
    }
    text = parts["header"]
    for name in flow.SECTIONS:
        if name != drop:
            text += f"==== {name}\n{parts[name]}"
    return text


# ------------------------------------------------------------------ one corner

def test_known_report():
    result = flow.timing(report(), "slow")
    assert result["setup"]["slack"] == pytest.approx(-0.210)
    assert result["hold"]["slack"] == pytest.approx(0.045)
    assert result["counts"] == {"max_slew_violations": 2, "max_capacitance_violations": 1,
                                "max_fanout_violations": 3, "antenna_violations": 4}
    assert result["areas"]["die_area_um2"] == pytest.approx(640000.0)
    assert result["areas"]["cell_area_um2"] == pytest.approx(346446.5)
    assert result["areas"]["cell_count"] == 32601
    assert result["unconstrained"] == 12
    assert result["setup"]["end"] == "control.state[2]$_DFFE_NN0P_/D"


@pytest.mark.parametrize("setup, hold", [((-0.210, 0.350), (0.120, 0.045)), ((0.350, -0.210), (0.045, 0.120))])
def test_worst_in_either_order(setup, hold):
    result = flow.timing(report(setup=setup, hold=hold), "slow")
    assert result["setup"]["slack"] == pytest.approx(-0.210)
    assert result["hold"]["slack"] == pytest.approx(0.045)


def test_factor_of_two_shows():
    assert flow.timing(report(setup=(-0.420,)), "slow")["setup"]["slack"] == pytest.approx(-0.420)
    assert flow.timing(report(setup=(1.5, 3.0)), "slow")["setup"]["slack"] == pytest.approx(1.5)


# ------------------------------------------------------------------ garbled reports

@pytest.mark.parametrize("section", ["setup", "hold", "counts", "end"])
def test_missing_section_fails(section):
    with pytest.raises(flow.ReportError):
        flow.timing(report(drop=section), "slow")


def test_wrong_corner_fails():
    with pytest.raises(flow.ReportError, match="corner"):
        flow.timing(report(corner="fast"), "slow")


def test_no_paths_fails():
    text = report().replace(path(-0.210) + path(0.350), "No paths found.\n")
    with pytest.raises(flow.ReportError, match="no max paths"):
        flow.timing(text, "slow")


def test_hold_path_among_setup_fails():
    text = report().replace(path(0.350, "max"), path(0.350, "min"))
    with pytest.raises(flow.ReportError, match="type min"):
        flow.timing(text, "slow")


def test_slack_against_its_verdict_fails():
    text = report().replace("-0.210   slack (VIOLATED)", "-0.210   slack (MET)")
    with pytest.raises(flow.ReportError, match="marked"):
        flow.timing(text, "slow")


def test_path_without_slack_fails():
    text = report().replace("                         -0.210   slack (VIOLATED)\n", "")
    with pytest.raises(flow.ReportError, match="single start"):
        flow.timing(text, "slow")


@pytest.mark.parametrize("value", ["", "x", "-1", "1.5"])
def test_garbled_count_fails(value):
    counts = {"max_slew_violations": value, "max_capacitance_violations": 0,
              "max_fanout_violations": 0, "antenna_violations": 0}
    with pytest.raises(flow.ReportError):
        flow.timing(report(counts=counts), "slow")


def test_count_given_twice_fails():
    text = report().replace("max_fanout_violations 3\n", "max_fanout_violations 3\nmax_fanout_violations 0\n")
    with pytest.raises(flow.ReportError, match="2 times"):
        flow.timing(text, "slow")


# ------------------------------------------------------------------ router count

ROUTE_LOG = """[INFO DRT-0195] Start 1st optimization iteration.
[INFO DRT-0199]   Number of violations = 2690.
[INFO DRT-0195] Start 2nd optimization iteration.
[INFO DRT-0199]   Number of violations = 41.
[INFO DRT-0195] Start 3rd optimization iteration.
[INFO DRT-0199]   Number of violations = {last}.
[INFO DRT-0198] Complete detail routing.
"""
MARKER = "violation type: Short\n\tsrcs: net1 net2\n\tbbox = ( 1, 2 ) - ( 3, 4 ) on Layer Metal2\n"


def test_route_count_is_the_last():
    assert flow.route_violations(ROUTE_LOG.format(last=0), "") == 0
    assert flow.route_violations(ROUTE_LOG.format(last=2), MARKER * 2) == 2


def test_route_count_against_report_fails():
    with pytest.raises(flow.ReportError, match="DRC report"):
        flow.route_violations(ROUTE_LOG.format(last=0), MARKER)
    with pytest.raises(flow.ReportError, match="DRC report"):
        flow.route_violations(ROUTE_LOG.format(last=3), MARKER)


def test_route_without_count_or_report_fails():
    with pytest.raises(flow.ReportError, match="no violation count"):
        flow.route_violations("[INFO DRT-0198] Complete detail routing.\n", "")
    with pytest.raises(flow.ReportError, match="no DRC report"):
        flow.route_violations(ROUTE_LOG.format(last=0), None)
    with pytest.raises(flow.ReportError, match="error"):
        flow.route_violations(ROUTE_LOG.format(last=0) + "[ERROR DRT-0073] No access point.\n", "")


# ------------------------------------------------------------------ figures

def test_setup_from_slow_and_hold_from_fast():
    slow = flow.timing(report("slow", setup=(-1.0, 2.0), hold=(5.0,)), "slow")
    fast = flow.timing(report("fast", setup=(7.0,), hold=(0.02, 0.3),
                              counts={"max_slew_violations": 0, "max_capacitance_violations": 0,
                                      "max_fanout_violations": 1, "antenna_violations": 4}), "fast")
    summary = flow.summary(slow, fast, 5)
    assert summary["setup_slack_ns"] == pytest.approx(-1.0)
    assert summary["hold_slack_ns"] == pytest.approx(0.02)
    assert summary["limit_violations"] == 2 + 1 + 3 + 1
    assert summary["violations"] == 5 + 4 + 7


def test_bench_reads_a_run_folder(tmp_path):
    stage = tmp_path / "logs" / bench.STAGE
    stage.mkdir(parents=True)
    (stage / "5_2_route.log").write_text(ROUTE_LOG.format(last=0))
    (tmp_path / "reports" / bench.STAGE).mkdir(parents=True)
    (tmp_path / "reports" / bench.STAGE / "5_route_drc.rpt").write_text("")
    (tmp_path / "final_slow.rpt").write_text(report("slow"))
    (tmp_path / "final_fast.rpt").write_text(report("fast", setup=(3.0,), hold=(0.5,)))
    slow, fast, summary = bench.figures(tmp_path)
    assert summary["setup_slack_ns"] == pytest.approx(-0.210)
    assert summary["hold_slack_ns"] == pytest.approx(0.5)
    assert summary["violations"] == 0 + 4 + 2 * 6


def test_bench_without_a_report_fails(tmp_path):
    (tmp_path / "final_slow.rpt").write_text(report("slow"))
    with pytest.raises(flow.ReportError, match="does not exist"):
        bench.figures(tmp_path)


# ------------------------------------------------------------------ build record

def routed(folder, sources=None, cpu=2400.0, drop=None):
    results = folder / "results" / bench.STAGE
    results.mkdir(parents=True)
    for name in ("6_final.odb", "6_final.spef"):
        if name != drop:
            (results / name).write_text("")
    record = {"sources": bench.digest(bench.sources()) if sources is None else sources, "cpu_s": cpu, "wall_s": 1300}
    (folder / bench.MANIFEST).write_text(json.dumps(record))
    return record


def test_build_of_the_present_sources_passes(tmp_path):
    record = routed(tmp_path)
    assert bench.built(tmp_path) == record


def test_build_without_a_record_fails(tmp_path):
    with pytest.raises(bench.FlowError, match="make flow"):
        bench.built(tmp_path)


def test_build_of_other_sources_fails(tmp_path):
    sources = bench.digest(bench.sources())
    sources["rtl/pi_filter.sv"] = "0" * 64
    routed(tmp_path, sources)
    with pytest.raises(bench.FlowError, match="rtl/pi_filter.sv"):
        bench.built(tmp_path)


def test_build_missing_a_source_fails(tmp_path):
    sources = bench.digest(bench.sources())
    del sources["flow/config.mk"]
    routed(tmp_path, sources)
    with pytest.raises(bench.FlowError, match="flow/config.mk"):
        bench.built(tmp_path)


def test_build_without_parasitics_fails(tmp_path):
    routed(tmp_path, drop="6_final.spef")
    with pytest.raises(bench.FlowError, match="6_final.spef"):
        bench.built(tmp_path)


@pytest.mark.parametrize("text", ["", "{", '{"sources": {}}', '{"cpu_s": 10}'])
def test_garbled_build_record_fails(tmp_path, text):
    (tmp_path / bench.MANIFEST).write_text(text)
    with pytest.raises(bench.FlowError):
        bench.built(tmp_path)


def test_build_record_without_cpu_fails(tmp_path):
    routed(tmp_path, cpu=0.0)
    with pytest.raises(bench.FlowError, match="CPU"):
        bench.built(tmp_path)


def test_report_and_power_scripts_are_not_build_sources():
    names = {path.name for path in bench.sources()}
    assert {"config.mk", "khuren_logic.sdc", "run.sh", "pi_filter.sv"} <= names
    assert not {"power.tcl", "report.tcl"} & names


# ------------------------------------------------------------------ power report

POWER_ROWS = {
    "Sequential":    (3.10e-04, 2.00e-05, 1.00e-07),
    "Combinational": (2.50e-04, 4.00e-04, 3.00e-06),
    "Clock":         (6.00e-04, 2.00e-04, 2.00e-07),
    "Macro":         (0.0, 0.0, 0.0),
    "Pad":           (0.0, 0.0, 0.0),
}


def power_table(rows=None):
    rows = rows or POWER_ROWS
    lines = ["Group                   Internal   Switching     Leakage       Total",
             "                           Power       Power       Power       Power (Watts)",
             "-" * 68]
    totals = [sum(row[index] for row in rows.values()) for index in range(3)]
    grand = sum(totals) or 1.0
    for name, row in list(rows.items()) + [("-", None), ("Total", totals)]:
        if row is None:
            lines.append("-" * 68)
            continue
        total = sum(row)
        lines.append(f"{name:<20} {row[0]:.5e} {row[1]:.5e} {row[2]:.5e} {total:.5e} {100 * total / grand:5.1f}%")
    lines.append("                " + "".join(f"{100 * part / grand:11.1f}%" for part in totals))
    return "\n".join(lines) + "\n"


def power_report(corner="typ", table=None, annotation=None, drop=None):
    annotation = annotation or {"ports": 78, "registers": 925, "annotated_registers": 920, "nets": 10400,
                                "annotated_nets": 1200, "clock_nets": 400, "constant_nets": 10,
                                "propagated_nets": 8788, "undriven_nets": 2}
    parts = {
        "annotation": "".join(f"{name} {value}\n" for name, value in annotation.items()),
        "power": power_table() if table is None else table,
        "end": "",
    }
    text = (f"corner {corner}\nliberty /kit/sg13g2_stdcell_typ_1p20V_25C.lib\ndesign 6_final.odb\n"
            "parasitics 6_final.spef\nactivity activity/track.vcd\nscope activity_bench/bench/dut\n")
    for name in flow.POWER_SECTIONS:
        if name != drop:
            text += f"==== {name}\n{parts[name]}"
    return text


def test_known_power_report():
    result = flow.power(power_report())
    assert result["internal_mw"] == pytest.approx(1.160, rel=1e-4)
    assert result["switching_mw"] == pytest.approx(0.620, rel=1e-4)
    assert result["leakage_mw"] == pytest.approx(0.0033, rel=1e-3)
    assert result["power_mw"] == pytest.approx(1.7833, rel=1e-4)
    assert result["groups_mw"]["Clock"] == pytest.approx(0.8002, rel=1e-4)
    assert result["groups_mw"]["Combinational"] == pytest.approx(0.653, rel=1e-4)
    assert result["annotated_nets_pct"] == pytest.approx(100 * 1200 / 9988)
    assert result["annotated_registers_pct"] == pytest.approx(100 * 920 / 925)


def test_power_doubles_with_the_table():
    doubled = {name: tuple(2 * value for value in row) for name, row in POWER_ROWS.items()}
    assert flow.power(power_report(table=power_table(doubled)))["power_mw"] == pytest.approx(2 * 1.7833, rel=1e-4)


@pytest.mark.parametrize("section", ["annotation", "power", "end"])
def test_power_report_without_a_section_fails(section):
    with pytest.raises(flow.ReportError):
        flow.power(power_report(drop=section))


def test_power_report_of_another_corner_fails():
    with pytest.raises(flow.ReportError, match="corner"):
        flow.power(power_report(corner="slow"))


@pytest.mark.parametrize("row", ["Total", "Clock"])
def test_power_table_without_a_row_fails(row):
    table = "".join(line for line in power_table().splitlines(keepends=True) if not line.startswith(row))
    with pytest.raises(flow.ReportError, match="lacks"):
        flow.power(power_report(table=table))


def test_power_table_with_nan_fails():
    table = "".join(line if not line.startswith("Total") else "Total  nan nan nan nan 100.0%\n"
                    for line in power_table().splitlines(keepends=True))
    with pytest.raises(flow.ReportError, match="lacks the rows Total"):
        flow.power(power_report(table=table))


def test_power_row_against_its_total_fails():
    table = power_table().replace("4.00000e-04", "8.00000e-04", 1)
    with pytest.raises(flow.ReportError, match="sums to"):
        flow.power(power_report(table=table))


def test_zero_power_fails():
    zero = {name: (0.0, 0.0, 0.0) for name in POWER_ROWS}
    with pytest.raises(flow.ReportError, match="zero"):
        flow.power(power_report(table=power_table(zero)))


def test_power_table_without_unit_fails():
    with pytest.raises(flow.ReportError, match="Watts"):
        flow.power(power_report(table=power_table().replace("(Watts)", "")))


def test_empty_or_garbled_power_report_fails():
    for text in ("", "corner typ\n==== power\nSegmentation fault\n", power_report()[:400]):
        with pytest.raises(flow.ReportError):
            flow.power(text)


def test_net_kinds_that_do_not_add_up_fail():
    annotation = {"ports": 78, "registers": 925, "annotated_registers": 920, "nets": 10400,
                  "annotated_nets": 1200, "clock_nets": 400, "constant_nets": 10,
                  "propagated_nets": 8000, "undriven_nets": 2}
    with pytest.raises(flow.ReportError, match="add up"):
        flow.power(power_report(annotation=annotation))


def test_no_annotated_register_fails():
    annotation = {"ports": 78, "registers": 925, "annotated_registers": 0, "nets": 10400,
                  "annotated_nets": 80, "clock_nets": 400, "constant_nets": 10,
                  "propagated_nets": 9908, "undriven_nets": 2}
    with pytest.raises(flow.ReportError, match="registers"):
        flow.power(power_report(annotation=annotation))


def test_bench_without_a_power_report_fails(tmp_path):
    with pytest.raises(flow.ReportError, match="does not exist"):
        bench.power_figures(tmp_path)
    (tmp_path / "final_power.rpt").write_text(power_report())
    assert bench.power_figures(tmp_path)["power_mw"] == pytest.approx(1.7833, rel=1e-4)


# ------------------------------------------------------------------ activity dump

def dump(values, scale="1ps", extra=""):
    header = f"""$date today $end
$version Icarus Verilog $end
$timescale
	{scale}
$end
$scope module activity_bench $end
$scope module bench $end
$scope module dut $end
$var wire 1 ! ref_clk $end
$var wire 4 " j [3:0] $end
$var reg 3 # asc [0:2] $end
$scope module filter $end
$var reg 1 $ flag $end
$upscope $end
$scope task write $end
$var reg 1 % local $end
$upscope $end
$upscope $end
$upscope $end
$var reg 1 & window $end
{extra}$upscope $end
$enddefinitions $end
$comment Show the parameter values. $end
$dumpall
$end
"""
    return (header + values).splitlines(keepends=True)


# A 1000 ps window: ref_clk toggles at 0, 250, 500 and 750; j counts 0, 1, 3;
# asc[1] goes x then 1; flag glitches at 400 and settles back.
WINDOW = """#1000
$dumpvars
1&
0!
b0 "
bx #
0$
0%
$end
#1250
1!
b1 "
1%
#1500
0!
b11 "
b010 #
1$
0$
#1750
1!
#2000
0&
"""


def test_dump_known_toggles():
    counts, start, end = activity.toggles(dump(WINDOW))
    assert (start, end) == (1000, 2000)
    assert counts["ref_clk"] == (3.0, 500.0)
    assert counts["j[0]"] == (1.0, 750.0)
    assert counts["j[1]"] == (1.0, 500.0)
    assert counts["j[2]"] == (0.0, 0.0)
    assert counts["j[3]"] == (0.0, 0.0)
    # asc is declared [0:2], so its first written bit is asc[0]
    assert counts["asc[0]"] == (0.5, 0.0)
    assert counts["asc[1]"] == (0.5, 500.0)
    assert counts["filter.flag"] == (0.0, 0.0)
    assert "local" not in counts and "write.local" not in counts and "window" not in counts
    rates = activity.densities(counts, start, end)
    assert rates["ref_clk"] == pytest.approx((3.0, 0.5))
    assert rates["j[0]"] == pytest.approx((1.0, 0.75))


def test_dump_time_unit():
    counts, start, end = activity.toggles(dump(WINDOW, scale="1ns"))
    assert (start, end) == (1e6, 2e6)
    assert activity.densities(counts, start, end)["ref_clk"] == pytest.approx((0.003, 0.5))


@pytest.mark.parametrize("values, message", [
    (WINDOW.replace("#1000\n", ""), "before the first time stamp"),
    (WINDOW.replace("#1750", "#1100"), "runs back"),
    (WINDOW.replace('b11 "', 'b10011 "'), "does not fit"),
    (WINDOW.replace('b11 "', 'b1q "'), "does not fit"),
    (WINDOW.replace("0$\n0%\n", "0%\n", 1), "no value at the start"),
    ("#1000\n$dumpvars\n0!\n$end\n#2000\n1!\n", "no value at the start"),
    (WINDOW.replace("#2000\n0&\n", "#1000\n"), "runs back"),
    (WINDOW + "$dumpoff\nx!\n$end\n", "dumpoff"),
])
def test_garbled_dump_fails(values, message):
    with pytest.raises(activity.ActivityError, match=message):
        activity.toggles(dump(values))


def test_dump_without_timescale_or_scope_fails():
    lines = [line for line in dump(WINDOW) if "1ps" not in line]
    with pytest.raises(activity.ActivityError, match="timescale"):
        activity.toggles(lines)
    with pytest.raises(activity.ActivityError, match="no signal"):
        activity.toggles(dump(WINDOW), scope=("activity_bench", "bench", "other"))


def test_dump_spanning_no_time_fails():
    with pytest.raises(activity.ActivityError, match="no time"):
        activity.toggles(dump(WINDOW.split("#1250")[0]))


def test_widened_dump_keeps_the_counts():
    out = io.StringIO()
    activity.widen(dump(WINDOW), out)
    text = out.getvalue()
    assert '\nb0001 "\n' in text and '\nb0011 "\n' in text and '\nbxxx #\n' in text
    assert activity.toggles(text.splitlines(keepends=True)) == activity.toggles(dump(WINDOW))


def test_widening_an_unknown_variable_fails():
    with pytest.raises(activity.ActivityError, match="names no variable"):
        activity.widen(dump(WINDOW.replace('b11 "', "b11 ?")), io.StringIO())


def test_table_lines(tmp_path):
    activity.write_table(tmp_path / "table.txt", {"j[1]": (0.125, 0.5), "filter.flag": (0.0, 1.0)})
    assert (tmp_path / "table.txt").read_text() == "filter.flag 0 1.000000\nj[1] 0.125 0.500000\n"
