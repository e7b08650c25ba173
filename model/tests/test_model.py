# ===========================================================================
# test_model.py    model parameters, figures and the model against known answers
# ===========================================================================

import os
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from measure.filter import step_figures
from measure.tests.synthetic import biquad_samples
from measure.waveform import MeasureError, read
from model import bench
from model.figures import (error_pct, gbw_hz, im3_dbc, ota_gain, phase_width, released_cutoff, released_step,
                           unit_capacitance)
from model.netlist import capacitors, deck, flatten, value

ROOT = Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases"
CLOCK = 20e6


# ---------------------------------------------------------------------------
# Main OTA figures
# ---------------------------------------------------------------------------

def test_gain_and_cubic_of_a_known_amplifier():
    output = np.linspace(-0.45, 0.45, 91)
    needed = 2e-4 + output / 5000 * (1 + 0.8 * output ** 2)
    a0, cubic = ota_gain(output, needed)
    assert a0 == pytest.approx(5000, rel=1e-6)
    assert cubic == pytest.approx(0.8, rel=1e-6)


def test_gain_sign_and_short_sweep_fail():
    output = np.linspace(-0.45, 0.45, 91)
    with pytest.raises(MeasureError):
        ota_gain(output, -output / 5000)
    with pytest.raises(MeasureError):
        ota_gain(output[40:50], output[40:50] / 5000)


def single_pole(a0, pole_hz):
    frequency = np.logspace(0, 10, 501)
    return frequency, 20 * np.log10(np.abs(a0 / (1 + 1j * frequency / pole_hz)))


def test_gbw_of_a_single_pole_amplifier():
    frequency, gain_db = single_pole(8000, 12.5e3)
    assert gbw_hz(frequency, gain_db) == pytest.approx(100e6, rel=2e-3)
    frequency, gain_db = single_pole(2000, 12.5e3)
    assert gbw_hz(frequency, gain_db) == pytest.approx(25e6, rel=2e-3)


def test_gbw_needs_a_crossing():
    frequency, gain_db = single_pole(8000, 12.5e3)
    with pytest.raises(MeasureError):
        gbw_hz(frequency[:300], gain_db[:300])
    with pytest.raises(MeasureError):
        gbw_hz(frequency, gain_db - 100)


# ---------------------------------------------------------------------------
# Netlists
# ---------------------------------------------------------------------------

def test_capacitor_counts_of_a_known_netlist():
    units = capacitors((CASES / "model_capacitors.sp").read_text())
    expected = {"cint": 5, "cin": 4, "c1": 1, "c2": 2, "cq": 3, "ca1_in": 8, "ca1_fb": 2, "ca2_in": 4, "ca2_fb": 6}
    assert {role: units[role] for role in expected} == expected
    assert units["csum"] == pytest.approx(7e-15)
    assert units["cout"] == pytest.approx(12e-15)


def test_capacitor_counts_of_the_circuits():
    text = flatten(ROOT / "circuits" / "dalquad.sp", set())
    units = capacitors(text)
    assert (units["cin"], units["c1"], units["cint"], units["c2"], units["cq"]) == (20, 5, 30, 14, 13)
    assert (units["ca1_in"], units["ca1_fb"], units["ca2_in"], units["ca2_fb"]) == (40, 10, 28, 26)


@pytest.mark.parametrize("change", [
    ("xcqn1  tqn  bqn  vss cap_unit\n", ""),                       # one side short
    ("xc1p   t1p  b1p  vss cap_unit\n", ""),                       # one side missing
    (".subckt integrator", ".subckt other"),                        # no integrator
    ("cwxn   xn   vss 7f", "cwxn   xn   vss 7 f"),                  # garbled value
    (".ends biquad", ""),                                           # unclosed
])
def test_garbled_netlist_fails(change):
    text = (CASES / "model_capacitors.sp").read_text().replace(*change)
    with pytest.raises(MeasureError):
        capacitors(text)


def test_values():
    assert value("10f") == pytest.approx(1e-14)
    assert value("1.5meg") == pytest.approx(1.5e6)
    assert value("2.2P") == pytest.approx(2.2e-12)
    with pytest.raises(MeasureError):
        value("ten")


def test_deck_leaves_out_the_cells(tmp_path):
    (tmp_path / "cell.sp").write_text(".subckt cell a b\nr1 a b 1k\n.ends cell\n")
    (tmp_path / "block.sp").write_text(".include cell.sp\n.subckt block a\nxc a 0 cell\n.ends block\n")
    (tmp_path / "bench.sp").write_text("* bench\n.include block.sp\nxb n block\n.end\n")
    (tmp_path / "cells.spice").write_text(".subckt cell a b\nr1 a b 2k\n.ends cell\n")
    text = deck(tmp_path / "bench.sp", "header.spice", tmp_path / "cells.spice")
    lines = text.splitlines()
    assert lines[0] == "* bench"
    assert lines[1] == ".include header.spice"
    assert ".subckt block a" in lines and "r1 a b 1k" not in lines
    with pytest.raises(MeasureError):
        deck(tmp_path / "missing.sp", "header.spice", tmp_path / "cells.spice")


# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

def test_error_in_both_orders():
    assert error_pct(1.02e6, 1.0e6) == pytest.approx(2.0)
    assert error_pct(1.0e6, 1.02e6) == pytest.approx(100 * (1 - 1 / 1.02))
    with pytest.raises(MeasureError):
        error_pct(0.0, 1e6)


def two_tones(lower_dbc, upper_dbc, first=51, second=53, size=1024):
    n = np.arange(size)
    wave = 0.2 * np.sin(2 * np.pi * first * n / size) + 0.2 * np.sin(2 * np.pi * second * n / size + 0.3)
    for cycles, level in ((2 * first - second, lower_dbc), (2 * second - first, upper_dbc)):
        wave += 0.2 * 10 ** (level / 20) * np.sin(2 * np.pi * cycles * n / size + 1.0)
    return wave


def test_im3_takes_the_worse_product_in_both_orders():
    assert im3_dbc(two_tones(-70, -80), 51, 53) == pytest.approx(-70, abs=0.01)
    assert im3_dbc(two_tones(-80, -70), 51, 53) == pytest.approx(-70, abs=0.01)
    assert im3_dbc(two_tones(-64, -90), 51, 53) == pytest.approx(-64, abs=0.01)


def test_im3_needs_both_tones():
    n = np.arange(1024)
    with pytest.raises(MeasureError):
        im3_dbc(0.2 * np.sin(2 * np.pi * 51 * n / 1024), 51, 53)
    with pytest.raises(MeasureError):
        im3_dbc(two_tones(-70, -80), 51, 51)


def test_phase_width():
    time = np.arange(0, 1e-6, 0.25e-9)
    phase = np.where((time % 50e-9) < 18e-9, 1.8, 0.0)
    wave = {"time": time, "v(p)": phase}
    assert phase_width(wave, "v(p)", 0.0) == pytest.approx(18e-9, abs=0.3e-9)
    with pytest.raises(MeasureError):
        phase_width(wave, "v(p)", 0.9e-6)


# ---------------------------------------------------------------------------
# Main OTA deck on an ideal amplifier
# ---------------------------------------------------------------------------

IDEAL_HEADER = """* ideal elements in place of the kit
.param vdd=1.8 vcm=0.9
.subckt sky130_fd_pr__cap_mim_m3_1 c0 c1 w=1 l=1
c0 c0 c1 {2f*w*l}
.ends
"""

# 1 mS into 10 Mohm a side (80 dB), with an output conductance that rises as 1 + 0.5 vod^2
IDEAL_OTA = """* ideal main OTA
.subckt main_ota inp inn outp outn vcm ibias p1 p1b p2 p2b rst rstb vdd vss
gdiffp vss outp inp inn 0.5m
gdiffn outn vss inp inn 0.5m
bload outp outn i=(v(outp)-v(outn))/20meg*(1+0.5*(v(outp)-v(outn))**2)
rcmp outp vcm 1t
rcmn outn vcm 1t
rcmref cmref vss 1meg
rcmfb cmfb vss 1g
rbias ibias vss 1k
.ends main_ota
"""

needs_ngspice = pytest.mark.skipif(not shutil.which("ngspice"), reason="ngspice is not installed")


@needs_ngspice
def test_main_ota_deck_on_an_ideal_amplifier(tmp_path, monkeypatch):
    (tmp_path / "header.spice").write_text(IDEAL_HEADER)
    (tmp_path / "cells.spice").write_text(IDEAL_OTA)
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    bench.spice(tmp_path, "main_ota", bench.HERE / "main_ota.sp")
    sweep = read(tmp_path / "ota_dc.txt", ["vout", "vin"], scale="v-sweep")
    a0, cubic = ota_gain(sweep["vout"], sweep["vin"])
    response = read(tmp_path / "ota_ac.txt", ["gain_db", "unit_f"], scale="frequency")
    assert a0 == pytest.approx(1e4, rel=1e-3)
    assert cubic == pytest.approx(0.5, rel=1e-3)
    # the output carries 3.3 pF and Cint in series with the 0.1 pF summing node
    load = 3.3e-12 + 1.6e-12 * 0.1e-12 / 1.7e-12
    assert gbw_hz(response["frequency"], response["gain_db"]) == pytest.approx(1e-3 / (2 * np.pi * load), rel=5e-3)
    assert unit_capacitance(response["unit_f"]) == pytest.approx(50e-15, rel=1e-6)


@needs_ngspice
def test_failed_deck_fails(tmp_path, monkeypatch):
    (tmp_path / "header.spice").write_text(IDEAL_HEADER)
    (tmp_path / "cells.spice").write_text(IDEAL_OTA.replace("rcmref cmref vss 1meg\n", ""))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    with pytest.raises(MeasureError):
        bench.spice(tmp_path, "main_ota", bench.HERE / "main_ota.sp")
        read(tmp_path / "ota_dc.txt", ["vout", "vin"], scale="v-sweep")


# ---------------------------------------------------------------------------
# Model in Icarus
# ---------------------------------------------------------------------------

needs_icarus = pytest.mark.skipif(not (shutil.which("iverilog") and os.environ.get("PDK_ROOT")),
                                  reason="Icarus or the kit's cell models are not installed")


@pytest.fixture(scope="module")
def compiled(tmp_path_factory):
    folder = tmp_path_factory.mktemp("model")
    bench.compile_model(folder)
    return folder


def released(folder, **settings):
    wave = bench.run_model(folder, "step", {"vdiff": 0.1, "wake_ns": 35.0, **settings})
    return released_step(wave)


@needs_icarus
def test_ideal_model_is_the_design_loop(compiled):
    output, stimulus, after, period = released(compiled, stop_ns=4000.0)
    first = np.flatnonzero(after)[0]
    expected = biquad_samples(np.r_[0.0, stimulus[first:]], 20 / 30, 5 / 30, 14 / 30, 13 / 30)
    assert expected[3] == pytest.approx(0.1 * 20 / 30 * 14 / 30)
    assert output[first - 1:] == pytest.approx(expected, abs=1e-9)
    assert period == pytest.approx(50e-9, rel=1e-4)


@needs_icarus
def test_finite_gain_lowers_the_dc_gain(compiled):
    output, stimulus, after, period = released(compiled, stop_ns=12000.0, a0=100.0)
    a0 = 100.0
    expected = 20 / (5 + 25 * (13 + 27 / a0) / (14 * a0))
    assert output[-1] / stimulus[-1] == pytest.approx(expected, rel=1e-4)
    assert expected < 3.9


@needs_icarus
def test_slow_settling_moves_the_cutoff(compiled):
    ideal = released_cutoff(*released(compiled, stop_ns=2600.0), 29)
    slow = released_cutoff(*released(compiled, stop_ns=2600.0, gbw=5e6, precharge=0.0), 29)
    assert ideal[1] == pytest.approx(1.0044e6, rel=2e-3)
    assert slow[1] < 0.97 * ideal[1]


def test_missing_environment_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_VCM", "SIGNOFF_VIN_CM"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(SystemExit) as exit_info:
        bench.main()
    assert exit_info.value.code == 1


def test_missing_run_folder_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(SystemExit) as exit_info:
        bench.main()
    assert exit_info.value.code == 1


def test_step_timing_from_the_deck(tmp_path):
    assert bench.step_timing(bench.HERE / "step.sp") == pytest.approx((35.0, 2560.0))
    (tmp_path / "step.sp").write_text("* step\n.param stop=2u\n.end\n")
    with pytest.raises(MeasureError):
        bench.step_timing(tmp_path / "step.sp")
