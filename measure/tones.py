# ===========================================================================
# tones.py    distortion and function benches: held samples of tones
# ===========================================================================

import numpy as np

from .filter import CLOCK_HZ, adc_samples, check_clock_runs, harmonic_dbc, release_time, tone
from .waveform import MeasureError, main, read, run_folder

DISTORTION_RECORD = 128
FUNCTION_RECORD = 64


def record_after(wave, start, length):
    """The first length held samples whose falling clock edge is at or after start."""
    edges, held = adc_samples(wave)
    first = np.searchsorted(edges, start)
    if first + length > edges.size:
        raise MeasureError(f"the run holds {edges.size - first} samples after {start * 1e6:.3f} us, not {length}")
    return edges[first:first + length], held[first:first + length]


def distortion():
    wave = read(run_folder() / "distortion.txt", ["v(clk)", "v(adcp)", "v(adcn)", "v(ready)", "v(xdut.gclk)"])
    release = release_time(wave)
    check_clock_runs(wave, release)
    _, samples = record_after(wave, release + 2e-6, DISTORTION_RECORD)
    return {"hd3_dbc": harmonic_dbc(samples, 2, 3), "hd2_dbc": harmonic_dbc(samples, 2, 2),
            "out_mvppd": 2e3 * tone(samples, 2)}


def function():
    wave = read(run_folder() / "function.txt", ["v(clk)", "v(adcp)", "v(adcn)", "v(ready)", "v(xdut.gclk)", "v(vdd)", "isupply"])
    release = release_time(wave)
    check_clock_runs(wave, release)
    edges, samples = record_after(wave, release + 1e-6, FUNCTION_RECORD)
    low, high = tone(samples, 1), tone(samples, 13)
    if high <= 0:
        raise MeasureError("the stopband tone is absent from the record")
    window = (wave["time"] >= edges[0]) & (wave["time"] < edges[0] + FUNCTION_RECORD / CLOCK_HZ)
    power = np.trapezoid((wave["isupply"] * wave["v(vdd)"])[window], wave["time"][window]) / np.ptp(wave["time"][window])
    return {"rejection_db": 20 * np.log10(low / high), "passband_mvppd": 2e3 * low, "active_mw": power * 1e3}


if __name__ == "__main__":
    import sys
    main({"distortion": distortion, "function": function}[sys.argv[1]])
