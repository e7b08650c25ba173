# ===========================================================================
# test_wakeup_tones.py    wake-up error and tone records against known answers
# ===========================================================================

import numpy as np
import pytest

from measure import tones, wakeup
from measure.tests.synthetic import clocked_record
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
    return {"time": time, "v(clk)": clock, "v(adcp)": 0.9 + held / 2, "v(adcn)": 0.9 - held / 2,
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
