# ===========================================================================
# test_filter.py    sampled-filter measurements against known answers
# ===========================================================================

from pathlib import Path

import numpy as np
import pytest

from measure import step
from measure.filter import adc_samples, cutoff_hz, harmonic_dbc, step_figures, tone
from measure.tests.synthetic import biquad_samples, clocked_record, design
from measure.waveform import MeasureError, read

CASES = Path(__file__).resolve().parents[2] / "tests" / "cases"
NAMES = ["v(clk)", "v(adcp)", "v(adcn)", "v(inp)", "v(inn)"]


def step_record(cutoff_hz=1e6, gain=4.0, before=40, after=36, size=0.1):
    stimulus = np.r_[np.full(before, -size / 2), np.full(after, size / 2)]
    return biquad_samples(stimulus, *design(cutoff_hz, gain=gain)), stimulus


# Step: gain and cutoff

def test_step_of_the_designed_loop():
    output, stimulus = step_record(after=200)
    gain_db, cutoff = step_figures(output, stimulus)
    assert gain_db == pytest.approx(20 * np.log10(4), abs=0.002)
    assert cutoff == pytest.approx(1.00e6, rel=5e-4)


def test_step_truncated_as_in_the_bench():
    # 36 samples after the step, as the bench records: the truncation bias is known and small
    output, stimulus = step_record(after=36)
    gain_db, cutoff = step_figures(output, stimulus)
    assert gain_db == pytest.approx(20 * np.log10(4), abs=0.01)
    assert cutoff == pytest.approx(1.00e6, rel=3e-3)


def test_step_tells_half_the_cutoff_and_half_the_gain():
    output, stimulus = step_record(cutoff_hz=0.5e6, gain=2.0, after=200)
    gain_db, cutoff = step_figures(output, stimulus)
    assert gain_db == pytest.approx(20 * np.log10(2), abs=0.002)
    assert cutoff == pytest.approx(0.5e6, rel=5e-4)


def test_step_with_inverted_output_fails():
    output, stimulus = step_record()
    with pytest.raises(MeasureError, match="moved"):
        step_figures(-output, stimulus)


def test_step_with_two_steps_fails():
    output, stimulus = step_record()
    stimulus = stimulus.copy()
    stimulus[10:12] = 0.05
    with pytest.raises(MeasureError, match="steps"):
        step_figures(output, stimulus)


def test_cutoff_of_a_flat_response_fails():
    with pytest.raises(MeasureError):
        cutoff_hz(np.r_[1.0, np.zeros(20)])


# Sampling on the falling clock edge

def test_samples_are_taken_after_the_falling_edge():
    values = np.arange(12, dtype=float) * 0.01
    time, clock, held = clocked_record(values, rest=np.full(12, 0.5))
    wave = {"time": time, "v(clk)": clock, "v(adcp)": held, "v(adcn)": np.zeros_like(held)}
    edges, samples = adc_samples(wave)
    assert np.allclose(edges, (np.arange(len(edges)) + 0.5) / 20e6 + 0.5e-9, atol=1e-12)
    assert np.allclose(samples, values[: len(samples)], atol=1e-12)


def test_samples_are_differential():
    values = np.linspace(0, 0.1, 10)
    time, clock, held = clocked_record(values)
    wave = {"time": time, "v(clk)": clock, "v(adcp)": 0.9 + held / 2, "v(adcn)": 0.9 - held / 2}
    _, samples = adc_samples(wave)
    assert np.allclose(samples, values[: len(samples)], atol=1e-12)


def test_a_clock_that_never_toggles_fails():
    time = np.linspace(0, 1e-6, 100)
    wave = {"time": time, "v(clk)": np.zeros(100), "v(adcp)": np.zeros(100), "v(adcn)": np.zeros(100)}
    with pytest.raises(MeasureError, match="toggle"):
        adc_samples(wave)


# Tones and harmonics

def test_third_harmonic_of_a_known_tone():
    n = np.arange(128)
    signal = 0.4 * np.sin(2 * np.pi * 2 * n / 128) + 0.4e-3 * np.sin(2 * np.pi * 6 * n / 128 + 0.3)
    assert tone(signal, 2) == pytest.approx(0.4, rel=1e-9)
    assert harmonic_dbc(signal, 2, 3) == pytest.approx(-60.0, abs=0.01)
    assert harmonic_dbc(signal, 2, 2) < -200


def test_harmonic_beyond_the_record_fails():
    with pytest.raises(MeasureError):
        harmonic_dbc(np.sin(2 * np.pi * 30 * np.arange(128) / 128), 30, 3)


# Files

def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="missing"):
        read(tmp_path / "step.txt", NAMES)


def test_short_line_fails():
    with pytest.raises(MeasureError):
        read(CASES / "step_short_line.txt", NAMES)


def test_value_that_is_not_finite_fails():
    with pytest.raises(MeasureError, match="finite"):
        read(CASES / "step_nan.txt", NAMES)


def test_missing_column_fails(tmp_path):
    path = tmp_path / "step.txt"
    path.write_text(" time v(clk)\n 0 0\n 1e-9 1.8\n 2e-9 0\n")
    with pytest.raises(MeasureError, match="lacks"):
        read(path, NAMES)


def write_step_file(path, output, stimulus):
    time, clock, held = clocked_record(output)
    _, _, given = clocked_record(stimulus)
    ready = np.where(time > 0.2e-6, 1.8, 0.0)
    gated = np.interp(time - 0.5e-9, time, clock, left=0.0)
    rows = np.column_stack([time, clock, 0.9 + held / 2, 0.9 - held / 2, ready, gated, 0.8 + given / 2, 0.8 - given / 2])
    header = " time v(clk) v(adcp) v(adcn) v(ready) v(xdut.gclk) v(inp) v(inn)\n"
    path.write_text(header + "\n".join(" ".join(f"{value:.10e}" for value in row) for row in rows) + "\n")


def test_step_bench_measurement_end_to_end(tmp_path, monkeypatch, capsys):
    output, stimulus = step_record(after=60)
    write_step_file(tmp_path / "step.txt", output, stimulus)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    step.main(step.measure)
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.strip().splitlines())
    assert float(printed["gain_db"]) == pytest.approx(12.04, abs=0.01)
    assert float(printed["cutoff_mhz"]) == pytest.approx(1.0, rel=2e-3)


def test_step_bench_measurement_without_a_file_exits(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit) as stop:
        step.main(step.measure)
    assert stop.value.code == 1
