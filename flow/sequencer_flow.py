#!/usr/bin/env python3
# ===========================================================================
# sequencer_flow.py    sequencer through the stock OpenROAD flow
# ===========================================================================
"""Run the OpenROAD flow at $FLOW_HOME on rtl/sequencer.sv with flow/config.mk,
then print its worst slack over the slow and fast corners and its routing
violations as figures."""

import argparse
import json
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
PLATFORM = "sky130hd"
DESIGN = "sequencer"
VARIANT = "base"
CORNERS = ("slow", "fast")
DERATES = {"early": 0.95, "late": 1.05}
# the corner report has four decimals, the metrics file more
AGREEMENT_NS = 0.0001
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class FlowError(Exception):
    pass


def folders(work):
    tail = Path(PLATFORM, DESIGN, VARIANT)
    return {name: Path(work, name, tail) for name in ("logs", "reports", "results")}


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise FlowError(f"{path} can't be read: {error.strerror}") from None


def read_metrics(path):
    try:
        found = json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise FlowError(f"{path} is not JSON: {error}") from None
    if not isinstance(found, dict):
        raise FlowError(f"{path} holds no metrics")
    return found


def metric(metrics, key, path):
    value = metrics.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise FlowError(f"{path} has no number for {key}")
    return value


# ---------------------------------------------------------------------------
# Slack at each corner
# ---------------------------------------------------------------------------

def corner_slack(text, path="corner report"):
    """{(corner, check): worst slack in ns} from the sections that slack.tcl writes."""
    found, section, rows = {}, None, []

    def close():
        if section is None:
            return
        if not rows:
            raise FlowError(f"{path}: no slack under 'corner {' '.join(section)}'")
        if section in found:
            raise FlowError(f"{path}: 'corner {' '.join(section)}' appears twice")
        found[section] = min(rows)

    table = False
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0] == "corner":
            close()
            if len(words) != 3 or words[2] not in ("setup", "hold"):
                raise FlowError(f"{path}: bad section line '{line.strip()}'")
            section, rows, table = (words[1], words[2]), [], False
        elif section is None:
            raise FlowError(f"{path}: '{line.strip()}' before any corner")
        elif words == ["Group", "Slack"]:
            table = False
        elif re.fullmatch(r"-+", words[0]):
            table = True
        elif table and re.fullmatch(NUMBER, words[-1]):
            rows.append(float(words[-1]))
        else:
            raise FlowError(f"{path}: unexpected line '{line.strip()}'")
    close()

    wanted = {(corner, check) for corner in CORNERS for check in ("setup", "hold")}
    if missing := sorted(wanted - set(found)):
        raise FlowError(f"{path}: no section for {', '.join(' '.join(key) for key in missing)}")
    if extra := sorted(set(found) - wanted):
        raise FlowError(f"{path}: unknown corner in {', '.join(' '.join(key) for key in extra)}")
    return found


def worst(slacks, check):
    return min(slacks[(corner, check)] for corner in CORNERS)


def check_against_metrics(slacks, metrics, path):
    for check in ("setup", "hold"):
        flow = metric(metrics, f"finish__timing__{check}__ws", path)
        ours = worst(slacks, check)
        if abs(flow - ours) > AGREEMENT_NS + 1e-9:
            raise FlowError(f"worst {check} slack {ours} ns of the corner report differs from {flow} ns in {path}")


# ---------------------------------------------------------------------------
# Routing and constraints
# ---------------------------------------------------------------------------

def drc_report_count(text):
    return len(re.findall(r"(?m)^\s*violation type:", text))


def route_violations(metrics, drc_text, path):
    """Detailed routing's DRC errors, which its report must list one by one, and antenna nets."""
    errors = metric(metrics, "detailedroute__route__drc_errors", path)
    antennas = metric(metrics, "detailedroute__antenna__violating__nets", path)
    if errors != int(errors) or antennas != int(antennas) or errors < 0 or antennas < 0:
        raise FlowError(f"{path}: violation counts {errors} and {antennas} are not counts")
    listed = drc_report_count(drc_text)
    if listed != errors:
        raise FlowError(f"the DRC report lists {listed} violations, {path} counts {int(errors)}")
    return int(errors), int(antennas)


def check_derates(sdc_text, path):
    for side, factor in DERATES.items():
        found = re.findall(rf"(?m)^set_timing_derate\s+-{side}\s+({NUMBER})\s*$", sdc_text)
        if [float(value) for value in found] != [factor]:
            raise FlowError(f"{path} does not derate {side} paths by exactly {factor} on every cell and net")


# ---------------------------------------------------------------------------
# Figures of a finished run
# ---------------------------------------------------------------------------

def figures(work):
    where = folders(work)
    slack_path = where["reports"] / "6_corner_slack.rpt"
    final_path = where["logs"] / "6_report.json"
    route_path = where["logs"] / "5_2_route.json"
    drc_path = where["reports"] / "5_route_drc.rpt"
    sdc_path = where["results"] / "6_final.sdc"

    slacks = corner_slack(read_text(slack_path), slack_path)
    final = read_metrics(final_path)
    check_against_metrics(slacks, final, final_path)
    errors, antennas = route_violations(read_metrics(route_path), read_text(drc_path), route_path)
    check_derates(read_text(sdc_path), sdc_path)
    for view in ("1_2_yosys.v", "6_final.def", "6_final.gds"):
        if not (where["results"] / view).is_file():
            raise FlowError(f"{where['results'] / view} is missing")

    found = {
        "setup_slack_ns": worst(slacks, "setup"),
        "hold_slack_ns": worst(slacks, "hold"),
        "route_violations": errors + antennas,
        "route_drc_errors": errors,
        "route_antenna_nets": antennas,
    }
    for corner in CORNERS:
        for check in ("setup", "hold"):
            found[f"{check}_slack_{corner}_ns"] = slacks[(corner, check)]
    found["cells"] = int(metric(final, "finish__design__instance__count__stdcell", final_path))
    found["cell_area_um2"] = metric(final, "finish__design__instance__area__stdcell", final_path)
    found["die_area_um2"] = metric(final, "finish__design__die__area", final_path)
    return found


# ---------------------------------------------------------------------------
# Flow run
# ---------------------------------------------------------------------------

def run_flow(work, cores):
    home = os.environ.get("FLOW_HOME")
    if not home or not Path(home, "Makefile").is_file():
        raise FlowError("FLOW_HOME does not hold the OpenROAD flow")
    if not os.environ.get("PDK_ROOT"):
        raise FlowError("PDK_ROOT is not set")

    # A fresh run every time: the flow's make rules don't see the hooks change.
    work.mkdir(parents=True, exist_ok=True)
    for name in ("logs", "objects", "reports", "results"):
        shutil.rmtree(work / name, ignore_errors=True)

    # Settings of an outer make must not reach the flow's own.
    environment = {key: value for key, value in os.environ.items()
                   if key not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEOVERRIDES")}
    command = ["make", "-C", home, f"DESIGN_CONFIG={HERE / 'config.mk'}", f"WORK_HOME={work}",
               f"NUM_CORES={cores}", "finish"]
    log = work / "flow.log"
    with open(log, "w") as output:
        done = subprocess.run(command, stdout=output, stderr=subprocess.STDOUT, env=environment)
    if done.returncode:
        tail = read_text(log).splitlines()[-15:]
        raise FlowError("the flow failed (exit %d); end of %s:\n%s" % (done.returncode, log, "\n".join(tail)))


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", required=True, type=Path, help="work folder of the flow")
    parser.add_argument("--cores", type=int, default=2)
    parser.add_argument("--no-run", action="store_true", help="read the figures of an earlier run")
    options = parser.parse_args(arguments)
    work = options.out.resolve()
    try:
        if not options.no_run:
            run_flow(work, options.cores)
        found = figures(work)
    except FlowError as error:
        print(f"sequencer flow: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
