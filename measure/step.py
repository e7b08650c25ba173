# ===========================================================================
# step.py    gain and cutoff from the step bench
# ===========================================================================

from .filter import adc_samples, check_clock_runs, release_time, step_figures
from .waveform import main, read, run_folder


def measure():
    wave = read(run_folder() / "step.txt", ["v(clk)", "v(adcp)", "v(adcn)", "v(inp)", "v(inn)", "v(ready)", "v(xdut.gclk)"])
    check_clock_runs(wave, release_time(wave))
    _, output = adc_samples(wave)
    _, stimulus = adc_samples(wave, "v(inp)", "v(inn)")
    gain_db, cutoff = step_figures(output, stimulus)
    return {"gain_db": gain_db, "cutoff_mhz": cutoff / 1e6}


if __name__ == "__main__":
    main(measure)
