# ===========================================================================
# step.py    gain and cutoff from the step bench
# ===========================================================================

from .filter import check_clock_runs, clock_period, release_time, sampled, step_figures
from .waveform import main, read, run_folder


def measure():
    wave = read(run_folder() / "step.txt", ["v(clk)", "v(outp)", "v(outn)", "v(inp)", "v(inn)", "v(ready)", "v(xdut.gclk)"])
    check_clock_runs(wave, release_time(wave))
    period = clock_period(wave)
    _, output = sampled(wave)
    _, stimulus = sampled(wave, "v(inp)", "v(inn)")
    gain_db, cutoff = step_figures(output, stimulus, 1 / period)
    return {"gain_db": gain_db, "cutoff_mhz": cutoff / 1e6}


if __name__ == "__main__":
    main(measure)
