# ==============================================================================
# test_flow_bench.py: slack, rule and area figures of the routed logic
# ==============================================================================
import pytest

from khuren.benches import flow as bench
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
