# ===========================================================================
# test_sequencer_flow.py    reading the flow's reports and metrics
# ===========================================================================

import json
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).parent))

import sequencer_flow as flow  # noqa: E402


def section(corner, check, *rows):
    lines = [f"corner {corner} {check}", "Group                                    Slack",
             "----------------------------------------------"]
    lines += [f"{group:<30}{slack:>16.4f}" for group, slack in rows]
    return "\n".join(lines) + "\n\n"


def report(slow_setup=7.5924, slow_hold=0.6371, fast_setup=9.1986, fast_hold=0.1670):
    return (section("slow", "setup", ("path delay", slow_setup), ("clk", 38.0857))
            + section("slow", "hold", ("clk", slow_hold))
            + section("fast", "setup", ("path delay", fast_setup), ("clk", 39.2611))
            + section("fast", "hold", ("clk", fast_hold)))


SDC = """create_clock -name clk -period 50.0000 [get_ports {clk}]
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
"""

DRC = """violation type: Short
\tsrcs: net1 net2
\tbbox = ( 1, 2 ) - ( 3, 4 ) on Layer met1
violation type: Metal Spacing
\tsrcs: net3 net4
\tbbox = ( 5, 6 ) - ( 7, 8 ) on Layer met2
"""


def finished_run(root, slack_text=None, setup_ws=7.5924, hold_ws=0.1670, drc_errors=0,
                 drc_text="", antennas=0, sdc=SDC):
    where = flow.folders(root)
    for folder in where.values():
        folder.mkdir(parents=True)
    (where["reports"] / "6_corner_slack.rpt").write_text(report() if slack_text is None else slack_text)
    (where["logs"] / "6_report.json").write_text(json.dumps({
        "finish__timing__setup__ws": setup_ws, "finish__timing__hold__ws": hold_ws,
        "finish__design__instance__count__stdcell": 59,
        "finish__design__instance__area__stdcell": 555.533, "finish__design__die__area": 3600}))
    (where["logs"] / "5_2_route.json").write_text(json.dumps({
        "detailedroute__route__drc_errors": drc_errors,
        "detailedroute__antenna__violating__nets": antennas}))
    (where["reports"] / "5_route_drc.rpt").write_text(drc_text)
    (where["results"] / "6_final.sdc").write_text(sdc)
    for view in ("1_2_yosys.v", "6_final.def", "6_final.gds"):
        (where["results"] / view).write_text("view\n")
    return where


# ---------------------------------------------------------------------------
# Corner report
# ---------------------------------------------------------------------------

def test_each_corner_and_check_reads_its_own_section():
    slacks = flow.corner_slack(report())
    assert slacks == {("slow", "setup"): 7.5924, ("slow", "hold"): 0.6371,
                      ("fast", "setup"): 9.1986, ("fast", "hold"): 0.1670}


def test_worst_group_of_a_section():
    text = report().replace("clk                                    38.0857", "clk -1.2500")
    assert flow.corner_slack(text)[("slow", "setup")] == -1.25


def test_negative_slack_stays_negative():
    slacks = flow.corner_slack(report(fast_hold=-0.0420))
    assert flow.worst(slacks, "hold") == pytest.approx(-0.042)


@pytest.mark.parametrize("slow, fast, expected", [(1.5, 2.5, 1.5), (2.5, 1.5, 1.5), (-0.3, 0.2, -0.3), (0.2, -0.3, -0.3)])
def test_worst_of_the_two_corners_in_either_order(slow, fast, expected):
    setup = flow.corner_slack(report(slow_setup=slow, fast_setup=fast))
    hold = flow.corner_slack(report(slow_hold=slow, fast_hold=fast))
    assert flow.worst(setup, "setup") == pytest.approx(expected)
    assert flow.worst(hold, "hold") == pytest.approx(expected)


@pytest.mark.parametrize("text", [
    "",
    report().replace("corner fast hold", "corner fast setup"),
    report().replace("corner slow hold\n", ""),
    report().replace("0.1670", "n/a"),
    report().replace("corner slow setup", "corner typical setup"),
    report() + "No paths found.\n",
    section("slow", "setup") + report(),
    "worst slack max 7.44\n",
])
def test_garbled_corner_report_fails(text):
    with pytest.raises(flow.FlowError):
        flow.corner_slack(text)


def test_report_must_agree_with_the_flow_metrics():
    slacks = flow.corner_slack(report())
    flow.check_against_metrics(slacks, {"finish__timing__setup__ws": 7.59243, "finish__timing__hold__ws": 0.16702}, "m")
    with pytest.raises(flow.FlowError):
        flow.check_against_metrics(slacks, {"finish__timing__setup__ws": 9.1986, "finish__timing__hold__ws": 0.167}, "m")
    with pytest.raises(flow.FlowError):
        flow.check_against_metrics(slacks, {"finish__timing__setup__ws": 7.5924}, "m")


# ---------------------------------------------------------------------------
# Routing and derates
# ---------------------------------------------------------------------------

def test_route_violations_counted_in_report_and_metrics():
    assert flow.drc_report_count(DRC) == 2
    metrics = {"detailedroute__route__drc_errors": 2, "detailedroute__antenna__violating__nets": 1}
    assert flow.route_violations(metrics, DRC, "m") == (2, 1)
    with pytest.raises(flow.FlowError):
        flow.route_violations(metrics, "", "m")
    with pytest.raises(flow.FlowError):
        flow.route_violations({"detailedroute__route__drc_errors": 0}, "", "m")
    with pytest.raises(flow.FlowError):
        flow.route_violations({"detailedroute__route__drc_errors": "0",
                               "detailedroute__antenna__violating__nets": 0}, "", "m")


@pytest.mark.parametrize("sdc", [
    "",
    SDC.replace("set_timing_derate -late 1.0500\n", ""),
    SDC.replace("1.0500", "1.1000"),
    SDC.replace("-early 0.9500", "-early 1.0500"),
    SDC.replace("-early", "-early -cell_delay"),
])
def test_missing_or_wrong_derate_fails(sdc):
    with pytest.raises(flow.FlowError):
        flow.check_derates(sdc, "sdc")


# ---------------------------------------------------------------------------
# A whole run folder
# ---------------------------------------------------------------------------

def test_figures_of_a_finished_run(tmp_path):
    finished_run(tmp_path)
    found = flow.figures(tmp_path)
    assert found["setup_slack_ns"] == pytest.approx(7.5924)
    assert found["hold_slack_ns"] == pytest.approx(0.167)
    assert found["route_violations"] == 0
    assert found["cells"] == 59


def test_violations_add_up(tmp_path):
    finished_run(tmp_path, drc_errors=2, drc_text=DRC, antennas=1)
    assert flow.figures(tmp_path)["route_violations"] == 3


@pytest.mark.parametrize("missing", [("reports", "6_corner_slack.rpt"), ("logs", "6_report.json"),
                                     ("logs", "5_2_route.json"), ("reports", "5_route_drc.rpt"),
                                     ("results", "6_final.sdc"), ("results", "6_final.gds")])
def test_missing_file_fails(tmp_path, missing):
    where = finished_run(tmp_path)
    (where[missing[0]] / missing[1]).unlink()
    with pytest.raises(flow.FlowError):
        flow.figures(tmp_path)


def test_garbled_metrics_fail(tmp_path):
    where = finished_run(tmp_path)
    (where["logs"] / "6_report.json").write_text('{"finish__timing__setup__ws": 7.59')
    with pytest.raises(flow.FlowError):
        flow.figures(tmp_path)


def test_empty_folder_exits_non_zero(tmp_path, capsys):
    assert flow.main(["--out", str(tmp_path), "--no-run"]) == 1
    assert capsys.readouterr().out == ""


def test_printed_figures(tmp_path, capsys):
    finished_run(tmp_path, slack_text=report(fast_hold=-0.0500), hold_ws=-0.05)
    assert flow.main(["--out", str(tmp_path), "--no-run"]) == 0
    printed = capsys.readouterr().out.splitlines()
    assert "setup_slack_ns = 7.5924" in printed
    assert "hold_slack_ns = -0.0500" in printed
    assert "route_violations = 0" in printed
