# ===========================================================================
# test_sweeps.py    reading sweep logs and splitting supplies
# ===========================================================================

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).parent))

import crossings  # noqa: E402
import powerdown  # noqa: E402
from printed import parse, verdict  # noqa: E402

MET = """$ signoff sim sweeps/crossings.toml tgate --corner ss_hot_1v62
tgate ss_hot_1v62: ron_max_ohm=605.34, ron_min_ohm=369.71
row tgate_ron, missed on the schematic: 605.3375 ohm (at most 600) at ss_hot_1v62
Not a sign-off. Schematic of tgate; runs in build/sweeps/crossings/tgate.ss_hot_1v62/spec

exit 1
"""

FAILED = """$ signoff sim sweeps/crossings.toml tgate --corner ff_hot_1v62
tgate ff_hot_1v62: ngspice: ERROR: fatal error in ngspice, exit(1); see run.log
row tgate_ron, not measured: ngspice: ERROR: fatal error in ngspice, exit(1)

exit 1
"""


# Logs of signoff sim

def test_figures_and_verdicts_of_a_run(tmp_path):
    (tmp_path / "run.log").write_text(MET)
    result = parse(tmp_path / "run.log", "tgate")
    assert result["figures"] == {"ron_max_ohm": "605.34", "ron_min_ohm": "369.71"}
    assert verdict(*result["rows"]["tgate_ron"]) == "605.3 missed"
    assert not result["fault"]


def test_a_failed_run_keeps_its_reason(tmp_path):
    (tmp_path / "run.log").write_text(FAILED)
    result = parse(tmp_path / "run.log", "tgate")
    assert "fatal error" in result["fault"]
    assert verdict(*result["rows"]["tgate_ron"]).startswith("not measured: ngspice")


def test_a_missing_log_is_not_run(tmp_path):
    assert parse(tmp_path / "run.log", "tgate")["fault"] == "not run"


def test_a_log_without_figures_fails(tmp_path):
    (tmp_path / "run.log").write_text("$ signoff sim\nTraceback (most recent call last):\nexit 2\n")
    assert parse(tmp_path / "run.log", "tgate")["fault"].startswith("no figures printed")


def test_crossing_table_keeps_failures(tmp_path):
    config = tmp_path / "sweep.toml"
    config.write_text('[[corner]]\nname = "hot"\n\n[[corner]]\nname = "cold"\n\n'
                      '[[spec]]\nname = "tgate_ron"\nfigure = "tgate.ron_max_ohm"\nmax = 600\nunit = "ohm"\n')
    (tmp_path / "tgate.hot.log").write_text(MET.replace("ss_hot_1v62", "hot"))
    (tmp_path / "tgate.cold.log").write_text(FAILED.replace("ff_hot_1v62", "cold"))
    text = crossings.table(config, tmp_path, ["tgate"], crossings.own_corners(config))
    assert "605.3 missed" in text
    assert "not measured: ngspice" in text and "run failed: ngspice" in text


# Supplies of their own

NETLIST = """* top
.include integrator.sp
.include tgate.sp
.subckt inner a b vdd vss
xamp a b vdd vss amp
xsw a b on onb vdd vss tgate
xdec a vss vss cap_32
cw a vss 1f
.ends inner
"""


def test_each_block_gets_its_own_supplies(tmp_path):
    text, added = powerdown.split(NETLIST, "inner", {}, tmp_path / "circuits", tmp_path / "out")
    assert added == ["vdd_amp", "vss_amp", "vdd_switches", "vss_switches", "vss_capacitors"]
    assert "xamp a b vdd_amp vss_amp amp" in text
    assert "xdec a vss_capacitors vss_capacitors cap_32" in text
    assert "cw a vss 1f" in text
    assert ".subckt inner a b vdd vss vdd_amp vss_amp vdd_switches vss_switches vss_capacitors" in text
    assert ".include integrator.sp" in text and ".include ../circuits/tgate.sp" in text


def test_nets_of_a_split_child_reach_the_parent(tmp_path):
    parent = ".subckt top a vdd vss\nxone a a vdd vss inner\n.ends top\n"
    text, added = powerdown.split(parent, "top", {"inner": ["vdd_amp", "vss_capacitors"]}, tmp_path, tmp_path)
    assert "xone a a vdd_one vss_one vdd_one_amp vss_one_capacitors inner" in text
    assert added == ["vdd_one", "vss_one", "vdd_one_amp", "vss_one_capacitors"]


def test_power_down_table_from_a_log(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("vdd_clock_ua = 1.7e+01 from= 5e-07 to= 1.5e-06\nvss_clock_ua = 1.7e+01 from= 5e-07 to= 1.5e-06\n"
                   "ipd_ua = 1.24e+02 from= 5e-07 to= 1.5e-06\nunassigned_ua = 0 from= 5e-07 to= 1.5e-06\n"
                   "vcm_source_ua = 67 from= 5e-07 to= 1.5e-06\n")
    text = powerdown.table(log, "ff_hot")
    assert "   * - clock\n     - 17\n     - 17" in text
    assert "124" in text


def test_power_down_table_of_a_failed_run_fails(tmp_path):
    (tmp_path / "run.log").write_text("Error: no such vector\n")
    with pytest.raises(SystemExit):
        powerdown.table(tmp_path / "run.log", "ff_hot")
