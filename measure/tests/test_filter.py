# ===========================================================================
# test_filter.py    sampled-filter measurements against known answers
# ===========================================================================

from pathlib import Path

import numpy as np
import pytest

from measure import step
from measure.filter import (clock_period, cutoff_hz, fundamental, harmonic_dbc, sampled, step_figures, tone,
                            tone_cycles)
from measure.tests.synthetic import biquad_samples, clocked_record, design, macro_file
from measure.waveform import MeasureError, read, window_mean

CASES = Path(__file__).resolve().parents[2] / "tests" / "cases"
NAMES = ["v(clk)", "v(adcp)", "v(adcn)", "v(inp)", "v(inn)"]
CLOCK = 20e6


def step_record(cutoff_hz=1e6, gain=4.0, before=40, after=36, size=0.1):
    stimulus = np.r_[np.full(before, -size / 2), np.full(after, size / 2)]
    return biquad_samples(stimulus, *design(cutoff_hz, gain=gain)), stimulus


# Step: gain and cutoff

def test_step_of_the_designed_loop():
    output, stimulus = step_record(after=200)
    gain_db, cutoff = step_figures(output, stimulus, CLOCK)
    assert gain_db == pytest.approx(20 * np.log10(4), abs=0.002)
    assert cutoff == pytest.approx(1.00e6, rel=5e-4)


def test_step_truncated_as_in_the_bench():
    # 36 samples after the step, as the bench records: the truncation bias is known and small
    output, stimulus = step_record(after=36)
    gain_db, cutoff = step_figures(output, stimulus, CLOCK)
    assert gain_db == pytest.approx(20 * np.log10(4), abs=0.01)
    assert cutoff == pytest.approx(1.00e6, rel=3e-3)


def test_step_tells_half_the_cutoff_and_half_the_gain():
    output, stimulus = step_record(cutoff_hz=0.5e6, gain=2.0, after=200)
    gain_db, cutoff = step_figures(output, stimulus, CLOCK)
    assert gain_db == pytest.approx(20 * np.log10(2), abs=0.002)
    assert cutoff == pytest.approx(0.5e6, rel=5e-4)


def test_step_with_inverted_output_fails():
    output, stimulus = step_record()
    with pytest.raises(MeasureError, match="moved"):
        step_figures(-output, stimulus, CLOCK)


def test_step_with_two_steps_fails():
    output, stimulus = step_record()
    stimulus = stimulus.copy()
    stimulus[10:12] = 0.05
    with pytest.raises(MeasureError, match="steps"):
        step_figures(output, stimulus, CLOCK)


def test_cutoff_of_a_flat_response_fails():
    with pytest.raises(MeasureError):
        cutoff_hz(np.r_[1.0, np.zeros(20)], CLOCK)


# Sampling ahead of the falling clock edge

def test_samples_are_taken_before_the_falling_edge():
    values = np.arange(12, dtype=float) * 0.01
    time, clock, output = clocked_record(values, rest=np.full(12, 0.5))
    wave = {"time": time, "v(clk)": clock, "v(outp)": output, "v(outn)": np.zeros_like(output)}
    edges, samples = sampled(wave)
    assert np.allclose(edges, (np.arange(len(edges)) + 0.5) / 20e6 + 0.5e-9, atol=1e-12)
    assert np.allclose(samples, values[: len(samples)], atol=1e-12)


def test_samples_are_differential():
    values = np.linspace(0, 0.1, 10)
    time, clock, output = clocked_record(values)
    wave = {"time": time, "v(clk)": clock, "v(outp)": 0.9 + output / 2, "v(outn)": 0.9 - output / 2}
    _, samples = sampled(wave)
    assert np.allclose(samples, values[: len(samples)], atol=1e-12)


def test_an_alternation_of_the_time_steps_is_averaged_out():
    # ngspice's trapezoidal steps leave the held output alternating by 40 uV from point to point
    values = np.linspace(-0.2, 0.2, 12)
    time, clock, output = clocked_record(values, rest=np.full(12, 0.5))
    output = output + 20e-6 * (-1) ** np.arange(time.size)
    wave = {"time": time, "v(clk)": clock, "v(outp)": output, "v(outn)": np.zeros_like(output)}
    _, samples = sampled(wave)
    assert np.allclose(samples, values[: len(samples)], atol=1e-9)


def test_window_mean_of_a_ramp_and_a_step():
    time = np.linspace(0, 10e-9, 21)
    ramp = time * 1e9
    assert window_mean(time, ramp, [3e-9, 7.3e-9], 1e-9) == pytest.approx([2.5, 6.8], abs=1e-12)
    step = np.where(time < 5e-9, 0.0, 1.0)
    assert window_mean(time, step, [7e-9, 4.5e-9], 2e-9) == pytest.approx([1.0, 0.0], abs=1e-12)
    with pytest.raises(MeasureError, match="outside"):
        window_mean(time, ramp, [0.5e-9], 1e-9)


def test_a_clock_that_never_toggles_fails():
    time = np.linspace(0, 1e-6, 100)
    wave = {"time": time, "v(clk)": np.zeros(100), "v(outp)": np.zeros(100), "v(outn)": np.zeros(100)}
    with pytest.raises(MeasureError, match="toggle"):
        sampled(wave)


# Clock period from the record

@pytest.mark.parametrize("clock_hz", [20e6, 10e6, 5e6])
def test_clock_period_of_a_record(clock_hz):
    time, clock, _ = clocked_record(np.zeros(20), clock_hz)
    assert clock_period({"time": time, "v(clk)": clock}) == pytest.approx(1 / clock_hz, rel=1e-9)


def test_a_clock_with_a_missing_pulse_fails():
    time, clock, _ = clocked_record(np.zeros(20))
    clock[(time > 10 * 50e-9) & (time < 11 * 50e-9)] = 0.0
    with pytest.raises(MeasureError, match="irregular: a period of 100.00 ns against 50.00 ns"):
        clock_period({"time": time, "v(clk)": clock})


def test_too_few_clock_edges_fail():
    time, clock, _ = clocked_record(np.zeros(6))
    with pytest.raises(MeasureError, match="too few"):
        clock_period({"time": time, "v(clk)": clock})


# Tones and harmonics

def test_third_harmonic_of_a_known_tone():
    n = np.arange(128)
    signal = 0.4 * np.sin(2 * np.pi * 2 * n / 128) + 0.4e-3 * np.sin(2 * np.pi * 6 * n / 128 + 0.3)
    assert tone(signal, 2) == pytest.approx(0.4, rel=1e-9)
    assert harmonic_dbc(signal, 2, 3) == pytest.approx(-60.0, abs=0.01)
    assert harmonic_dbc(signal, 2, 2) < -200


def test_tone_cycles_follow_the_clock():
    assert tone_cycles(312.5e3, 50e-9, 128) == 2
    assert tone_cycles(312.5e3, 100e-9, 128) == 4
    assert tone_cycles(4.0625e6, 100e-9, 64) == 26


def test_a_tone_that_does_not_fit_the_record_fails():
    with pytest.raises(MeasureError, match="whole number"):
        tone_cycles(300e3, 50e-9, 128)


def test_a_fundamental_weaker_than_another_tone_fails():
    n = np.arange(128)
    signal = 0.1 * np.sin(2 * np.pi * 2 * n / 128) + 0.4 * np.sin(2 * np.pi * 4 * n / 128)
    assert fundamental(signal, 4) == pytest.approx(0.4, rel=1e-9)
    with pytest.raises(MeasureError, match="strongest component makes 4 cycles"):
        fundamental(signal, 2)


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


def write_step_file(path, output, stimulus, clock_hz=CLOCK):
    given = clocked_record(stimulus, clock_hz)[2]
    macro_file(path, clock_hz, output, {"v(inp)": lambda time: 0.8 + given / 2, "v(inn)": lambda time: 0.8 - given / 2})


def run_step(folder, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    step.main(step.measure)
    return {name: float(value) for name, value in (line.split(" = ") for line in capsys.readouterr().out.strip().splitlines())}


# The ratios of a 1 MHz cutoff at 20 MHz give 0.5 and 0.25 MHz at 10 and 5 MHz.
@pytest.mark.parametrize("clock_hz, cutoff_mhz", [(20e6, 1.0), (10e6, 0.5), (5e6, 0.25)])
def test_step_bench_measurement_end_to_end(tmp_path, monkeypatch, capsys, clock_hz, cutoff_mhz):
    output, stimulus = step_record(after=60)
    write_step_file(tmp_path / "step.txt", output, stimulus, clock_hz)
    printed = run_step(tmp_path, monkeypatch, capsys)
    assert printed["gain_db"] == pytest.approx(12.04, abs=0.01)
    assert printed["cutoff_mhz"] == pytest.approx(cutoff_mhz, rel=2e-3)


def test_step_bench_reads_the_macro_output_not_the_adc(tmp_path, monkeypatch, capsys):
    output, stimulus = step_record(after=60)
    given = clocked_record(stimulus)[2]
    held = clocked_record(1.007 * output)[2]
    macro_file(tmp_path / "step.txt", CLOCK, output, {"v(inp)": lambda time: 0.8 + given / 2,
                                                      "v(inn)": lambda time: 0.8 - given / 2,
                                                      "v(adcp)": lambda time: 0.9 + held / 2,
                                                      "v(adcn)": lambda time: 0.9 - held / 2})
    assert run_step(tmp_path, monkeypatch, capsys)["gain_db"] == pytest.approx(12.04, abs=0.01)


def test_step_bench_measurement_without_a_file_exits(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit) as stop:
        step.main(step.measure)
    assert stop.value.code == 1
