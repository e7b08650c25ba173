# ===========================================================================
# wakeup.py    output error 3 us after power-down is released
# ===========================================================================

import numpy as np

from .filter import SAMPLE_LEAD_S, SAMPLE_WINDOW_S, check_clock_runs, release_time, sampled
from .waveform import MeasureError, crossings, main, read, run_folder, window_mean

AFTER_S = 3e-6
TAIL_S = (4.5e-6, 6.0e-6)


def settling(edges, output, release):
    """Error in % at AFTER_S after release against the mean of the tail, and the tail's spread in %."""
    taken = np.flatnonzero(edges <= release + AFTER_S)
    tail = (edges >= release + TAIL_S[0]) & (edges <= release + TAIL_S[1])
    if taken.size == 0 or tail.sum() < 10:
        raise MeasureError("the run does not reach the tail after release")
    settled = output[tail].mean()
    if abs(settled) < 1e-3:
        raise MeasureError(f"the settled output is {settled * 1e3:.3f} mV, too small to judge")
    error = 100 * abs(output[taken[-1]] - settled) / abs(settled)
    return error, 100 * np.ptp(output[tail]) / abs(settled), settled


def measure():
    wave = read(run_folder() / "wakeup.txt", ["v(clk)", "v(outp)", "v(outn)", "v(ready)", "v(xdut.gclk)", "v(pd)", "v(vcm)", "isupply"])
    check_clock_runs(wave, release_time(wave))
    time, pd = wave["time"], wave["v(pd)"]
    falls = crossings(time, pd, (pd.max() + pd.min()) / 2, rising=False)
    if falls.size != 1:
        raise MeasureError(f"pd falls {falls.size} times")
    release = falls[0]
    edges, output = sampled(wave)
    error, ripple, settled = settling(edges, output, release)
    instant = [edges[edges <= release + AFTER_S][-1] - SAMPLE_LEAD_S]
    common = (window_mean(time, (wave["v(outp)"] + wave["v(outn)"]) / 2, instant, SAMPLE_WINDOW_S)
              - window_mean(time, wave["v(vcm)"], instant, SAMPLE_WINDOW_S))[0]
    asleep = (time > 0.1e-6) & (time < release - 10e-9)
    if asleep.sum() < 2:
        raise MeasureError("the run holds no power-down interval")
    current = np.trapezoid(wave["isupply"][asleep], time[asleep]) / np.ptp(time[asleep])
    return {"error_pct": error, "tail_ripple_pct": ripple, "settled_mv": settled * 1e3,
            "outcm_error_mv": 1e3 * common,
            "ipd_ua": current * 1e6}


if __name__ == "__main__":
    main(measure)
