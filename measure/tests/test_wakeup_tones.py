# ===========================================================================
# test_wakeup_tones.py    wake-up error and tone records against known answers
# ===========================================================================

import numpy as np
import pytest

from measure import tones, wakeup
from measure.tests.synthetic import clocked_record, macro_file
from measure.waveform import MeasureError


def exponential_wake(error_at_3us, release=0.5e-6, cycles=130, settled=0.4):
    """Held samples that approach settled from zero, exactly error_at_3us away 3 us after release,
    and flat at settled from 4 us after release, ahead of the tail that judges them."""
    edges = (np.arange(cycles) + 0.5) / 20e6 + 0.5e-9
    taken = edges[edges <= release + 3e-6][-1]
    rate = np.log(1 / error_at_3us) / (taken - release)
    held = settled * (1 - np.exp(-rate * np.clip(edges - release, 0, None)))
    held[edges > release + 4e-6] = settled
    return edges, held


@pytest.mark.parametrize("error", [0.02, 0.005])
def test_wake_error_of_a_known_exponential(error):
    edges, held = exponential_wake(error)
    found, ripple, settled = wakeup.settling(edges, held, 0.5e-6)
    assert found == pytest.approx(100 * error, rel=0.02)
    assert settled == pytest.approx(0.4, rel=1e-3)
    assert ripple < 0.01


def test_wake_error_is_taken_from_the_settled_tail_not_the_nominal_gain():
    edges, held = exponential_wake(0.005, settled=0.3846)
    assert wakeup.settling(edges, held, 0.5e-6)[0] == pytest.approx(0.5, rel=0.02)


def test_wake_run_too_short_fails():
    edges, held = exponential_wake(0.01, cycles=80)
    with pytest.raises(MeasureError, match="tail"):
        wakeup.settling(edges, held, 0.5e-6)


def wave_of(samples, ready_at):
    time, clock, held = clocked_record(samples)
    return {"time": time, "v(clk)": clock, "v(outp)": 0.9 + held / 2, "v(outn)": 0.9 - held / 2,
            "v(ready)": np.where(time > ready_at, 1.8, 0.0)}


def test_record_starts_at_the_first_edge_after_start():
    samples = np.arange(100) * 1e-3
    wave = wave_of(samples, 0.2e-6)
    edges, record = tones.record_after(wave, tones.release_time(wave) + 1e-6, 64)
    assert edges[0] >= 1.2e-6 and edges[0] - 1.2e-6 < 50e-9
    assert np.allclose(record, samples[24:88], atol=1e-9)


def test_record_longer_than_the_run_fails():
    wave = wave_of(np.zeros(80), 0.2e-6)
    with pytest.raises(MeasureError, match="samples"):
        tones.record_after(wave, 1.2e-6, 64)


def test_ready_that_never_rises_fails():
    wave = wave_of(np.zeros(80), 1.0)
    with pytest.raises(MeasureError, match="ready"):
        tones.release_time(wave)


def test_rejection_of_two_known_tones():
    n = np.arange(64)
    samples = 0.08 * np.sin(2 * np.pi * n / 64) + 0.08 / 14.6 * np.sin(2 * np.pi * 13 * n / 64 + 1)
    assert 20 * np.log10(tones.tone(samples, 1) / tones.tone(samples, 13)) == pytest.approx(20 * np.log10(14.6), abs=1e-6)


def printed(module, function, folder, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    module.main(function)
    return {name: float(value) for name, value in (line.split(" = ") for line in capsys.readouterr().out.strip().splitlines())}


# The decks' tones stay at 312.5 kHz and 4.0625 MHz, so at 10 MHz they make twice the cycles.
@pytest.mark.parametrize("clock_hz, cycles", [(20e6, 2), (10e6, 4)])
def test_distortion_bench_at_two_clock_rates(tmp_path, monkeypatch, capsys, clock_hz, cycles):
    count = int(8e-6 * clock_hz) + 128
    n = np.arange(count)
    phase = 2 * np.pi * cycles * n / 128
    output = 0.4 * np.sin(phase) + 0.4e-3 * np.sin(3 * phase + 0.3) + 4e-3 * np.sin(2 * phase)
    macro_file(tmp_path / "distortion.txt", clock_hz, output)
    figures = printed(tones, tones.distortion, tmp_path, monkeypatch, capsys)
    assert figures["hd3_dbc"] == pytest.approx(-60.0, abs=0.05)
    assert figures["hd2_dbc"] == pytest.approx(-40.0, abs=0.05)
    assert figures["out_mvppd"] == pytest.approx(800, rel=1e-3)


def test_distortion_bench_with_the_tone_off_its_bin_fails(tmp_path, monkeypatch):
    n = np.arange(300)
    macro_file(tmp_path / "distortion.txt", 20e6, 0.4 * np.sin(2 * np.pi * 3 * n / 128))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(MeasureError, match="strongest"):
        tones.distortion()


@pytest.mark.parametrize("clock_hz", [20e6, 10e6])
def test_function_bench_at_two_clock_rates(tmp_path, monkeypatch, capsys, clock_hz):
    count = int(4e-6 * clock_hz) + 64
    seconds = np.arange(count) / clock_hz
    output = 0.08 * np.sin(2 * np.pi * 312.5e3 * seconds) + 0.008 * np.sin(2 * np.pi * 4.0625e6 * seconds + 1)
    columns = {"v(vdd)": lambda time: np.full(time.size, 1.8), "isupply": lambda time: 1e-3 + 0 * time}
    macro_file(tmp_path / "function.txt", clock_hz, output, columns)
    figures = printed(tones, tones.function, tmp_path, monkeypatch, capsys)
    assert figures["rejection_db"] == pytest.approx(20.0, abs=1e-3)
    assert figures["passband_mvppd"] == pytest.approx(160, rel=1e-6)
    assert figures["active_mw"] == pytest.approx(1.8, rel=1e-6)


def test_wakeup_bench_end_to_end(tmp_path, monkeypatch, capsys):
    edges, output = exponential_wake(0.004)
    asleep = lambda time: np.where(time < 0.5e-6, 30e-6, 1e-3)
    columns = {"v(pd)": lambda time: np.where(time < 0.5e-6, 1.8, 0.0), "v(vcm)": lambda time: np.full(time.size, 0.9),
               "isupply": asleep}
    macro_file(tmp_path / "wakeup.txt", 20e6, output, columns, ready_s=1.5e-6, common=0.91)
    figures = printed(wakeup, wakeup.measure, tmp_path, monkeypatch, capsys)
    assert figures["error_pct"] == pytest.approx(0.4, rel=0.02)
    assert figures["settled_mv"] == pytest.approx(400, rel=1e-3)
    assert figures["outcm_error_mv"] == pytest.approx(10, abs=1e-6)
    assert figures["ipd_ua"] == pytest.approx(30, rel=1e-6)
