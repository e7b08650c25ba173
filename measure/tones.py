# ===========================================================================
# tones.py    distortion and function benches: sampled tones
# ===========================================================================

import numpy as np

from .filter import (check_clock_runs, clock_period, fundamental, harmonic_dbc, release_time, sampled, tone,
                     tone_cycles)
from .waveform import MeasureError, main, read, run_folder

DISTORTION_RECORD = 128
FUNCTION_RECORD = 64

# tones as the decks set them
DISTORTION_TONE_HZ = 312.5e3
FUNCTION_TONES_HZ = (312.5e3, 4.0625e6)


def record_after(wave, start, length):
    """The first length output samples whose falling clock edge is at or after start."""
    edges, values = sampled(wave)
    first = np.searchsorted(edges, start)
    if first + length > edges.size:
        raise MeasureError(f"the run holds {edges.size - first} samples after {start * 1e6:.3f} us, not {length}")
    return edges[first:first + length], values[first:first + length]


def distortion():
    wave = read(run_folder() / "distortion.txt", ["v(clk)", "v(outp)", "v(outn)", "v(ready)", "v(xdut.gclk)"])
    release = release_time(wave)
    check_clock_runs(wave, release)
    cycles = tone_cycles(DISTORTION_TONE_HZ, clock_period(wave), DISTORTION_RECORD)
    _, samples = record_after(wave, release + 2e-6, DISTORTION_RECORD)
    return {"hd3_dbc": harmonic_dbc(samples, cycles, 3), "hd2_dbc": harmonic_dbc(samples, cycles, 2),
            "out_mvppd": 2e3 * tone(samples, cycles)}


def function():
    wave = read(run_folder() / "function.txt", ["v(clk)", "v(outp)", "v(outn)", "v(ready)", "v(xdut.gclk)", "v(vdd)", "isupply"])
    release = release_time(wave)
    check_clock_runs(wave, release)
    period = clock_period(wave)
    low_cycles, high_cycles = (tone_cycles(frequency, period, FUNCTION_RECORD) for frequency in FUNCTION_TONES_HZ)
    edges, samples = record_after(wave, release + 1e-6, FUNCTION_RECORD)
    low, high = fundamental(samples, low_cycles), tone(samples, high_cycles)
    if high <= 0:
        raise MeasureError("the stopband tone is absent from the record")
    window = (wave["time"] >= edges[0]) & (wave["time"] < edges[0] + FUNCTION_RECORD * period)
    power = np.trapezoid((wave["isupply"] * wave["v(vdd)"])[window], wave["time"][window]) / np.ptp(wave["time"][window])
    return {"rejection_db": 20 * np.log10(low / high), "passband_mvppd": 2e3 * low, "active_mw": power * 1e3}


if __name__ == "__main__":
    import sys
    main({"distortion": distortion, "function": function}[sys.argv[1]])
