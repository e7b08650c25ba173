#!/usr/bin/env python3
# ===========================================================================
# plots.py    datasheet plots from a sign-off run's waveforms
# ===========================================================================
"""Draw the datasheet's step response, frequency response and wake-up from
the step and wakeup runs at the typical corner of a sign-off run."""

import argparse
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from measure.filter import clock_period, response, sampled  # noqa: E402
from measure.tests.synthetic import biquad_samples  # noqa: E402
from measure.waveform import read  # noqa: E402

DESIGN = (20 / 30, 5 / 30, 14 / 30, 13 / 30)


def step_plots(folder, out):
    wave = read(folder / "step.txt", ["v(clk)", "v(outp)", "v(outn)", "v(inp)", "v(inn)"])
    clock = 1 / clock_period(wave)
    edges, output = sampled(wave)
    _, stimulus = sampled(wave, "v(inp)", "v(inn)")
    first = np.flatnonzero(np.abs(np.diff(stimulus)) > 0.05)[0] + 1
    ideal = biquad_samples(stimulus[first - 8:], *DESIGN)
    ideal = ideal - ideal[0] + output[first - 8]
    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=100)
    axes.step((edges[first - 8:] - edges[first]) * 1e6, output[first - 8:] * 1e3, where="post", label="transistors, tt")
    axes.step((edges[first - 8:] - edges[first]) * 1e6, ideal * 1e3, where="post", linestyle="--", label="ideal ratios")
    axes.set_xlabel("time after the input step (us)")
    axes.set_ylabel("output (mV differential)")
    axes.grid(alpha=0.3)
    axes.legend()
    figure.tight_layout()
    figure.savefig(out / "step_tt.png")

    impulse = np.diff(output[first - 1:])
    frequency = np.linspace(1e3, 10e6, 800)
    measured = np.abs(response(impulse, frequency, clock)) / 0.1
    ideal_impulse = np.diff(biquad_samples(np.r_[np.zeros(8), np.ones(400)], *DESIGN)[7:])
    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=100)
    axes.semilogx(frequency / 1e6, 20 * np.log10(measured), label="transistors, tt")
    axes.semilogx(frequency / 1e6, 20 * np.log10(np.abs(response(ideal_impulse, frequency, clock))), "--", label="ideal ratios")
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("gain (dB)")
    axes.set_ylim(-30, 15)
    axes.grid(alpha=0.3, which="both")
    axes.legend()
    figure.tight_layout()
    figure.savefig(out / "response_tt.png")


def wakeup_plot(folder, out):
    wave = read(folder / "wakeup.txt", ["v(clk)", "v(outp)", "v(outn)", "v(ready)", "v(pd)"])
    edges, output = sampled(wave)
    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=100)
    axes.step(edges * 1e6, output * 1e3, where="post", label="output")
    axes.plot(wave["time"] * 1e6, wave["v(pd)"] * 100, label="pd (x100)")
    axes.plot(wave["time"] * 1e6, wave["v(ready)"] * 100, label="ready (x100)")
    axes.set_xlabel("time (us)")
    axes.set_ylabel("mV differential")
    axes.grid(alpha=0.3)
    axes.legend(loc="center right")
    figure.tight_layout()
    figure.savefig(out / "wakeup_tt.png")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("spec", type=Path, help="build/signoff/NAME/spec")
    parser.add_argument("--out", type=Path, default=Path("doc/plots"))
    args = parser.parse_args()
    args.out.mkdir(parents=True, exist_ok=True)
    step_plots(args.spec / "step" / "tt", args.out)
    wakeup_plot(args.spec / "wakeup" / "tt", args.out)


if __name__ == "__main__":
    main()
