# ===========================================================================
# test_clock.py    the guard that the macro's gated clock runs after release
# ===========================================================================

import numpy as np
import pytest

from measure import filter as flt
from measure.tests.synthetic import clocked_record
from measure.waveform import MeasureError

PERIOD = 50e-9


def wave_with(gated_delay=0.5e-9, stopped=(), cycles=60, ready_at=0.5e-6, ready_falls_at=None):
    """clk from clocked_record, the gated clock as clk delayed by gated_delay and held low in the
    cycles listed in stopped, and ready rising at ready_at."""
    time, clock, _ = clocked_record(np.zeros(cycles))
    gated = np.interp(time - gated_delay, time, clock, left=0.0)
    for cycle in stopped:
        gated[(time >= cycle * PERIOD) & (time < (cycle + 1) * PERIOD)] = 0.0
    ready = np.where(time > ready_at, 1.8, 0.0)
    if ready_falls_at is not None:
        ready[time > ready_falls_at] = 0.0
    return {"time": time, "v(clk)": clock, "v(xdut.gclk)": gated, "v(ready)": ready}


def test_a_running_gated_clock_passes():
    wave = wave_with()
    flt.check_clock_runs(wave, flt.release_time(wave))


def test_sixteen_stopped_cycles_are_counted():
    wave = wave_with(stopped=range(30, 46))
    with pytest.raises(MeasureError, match=r"misses 16 of .* first at 1\.500 us"):
        flt.check_clock_runs(wave, flt.release_time(wave))


def test_stopped_cycles_before_release_are_not_judged():
    wave = wave_with(stopped=range(0, 8))
    flt.check_clock_runs(wave, flt.release_time(wave))


def test_a_gated_clock_on_the_falling_edge_fails():
    wave = wave_with(gated_delay=PERIOD / 2)
    with pytest.raises(MeasureError, match="misses"):
        flt.check_clock_runs(wave, flt.release_time(wave))


def test_a_gated_clock_at_twice_the_rate_fails():
    wave = wave_with()
    time = wave["time"]
    extra = ((time % PERIOD) > 35e-9) & ((time % PERIOD) < 40e-9)
    wave["v(xdut.gclk)"] = np.where(extra, 1.8, wave["v(xdut.gclk)"])
    with pytest.raises(MeasureError, match=r"rises \d+ times in \d+ cycles"):
        flt.check_clock_runs(wave, flt.release_time(wave))


def test_ready_that_falls_after_release_fails():
    wave = wave_with(ready_falls_at=1.5e-6)
    with pytest.raises(MeasureError, match="falls"):
        flt.release_time(wave)


def test_a_flat_gated_clock_fails():
    wave = wave_with()
    wave["v(xdut.gclk)"] = np.zeros_like(wave["time"])
    with pytest.raises(MeasureError, match="misses"):
        flt.check_clock_runs(wave, flt.release_time(wave))


def test_a_run_that_ends_at_release_fails():
    wave = wave_with(ready_at=2.95e-6)
    with pytest.raises(MeasureError, match="fewer than two"):
        flt.check_clock_runs(wave, flt.release_time(wave))
