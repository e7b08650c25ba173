#!/usr/bin/env python3
# ===========================================================================
# plots.py    datasheet plots from a sign-off run's waveforms
# ===========================================================================
"""Draw the datasheet's curves: step response, frequency response and wake-up
from a sign-off run at the typical corner, and the curves of the sweeps that
run outside CI."""

import argparse
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from measure.filter import response, sampled  # noqa: E402
from measure.tests.synthetic import biquad_samples  # noqa: E402
from measure.integrator import release_time as integrator_release  # noqa: E402
from measure.waveform import MeasureError, printed_figures, read  # noqa: E402
from model.bench import STEP_SAMPLES  # noqa: E402
from model.figures import released_step  # noqa: E402

DESIGN = (20 / 30, 5 / 30, 14 / 30, 13 / 30)
# the first cycles after release, where the output steps are largest
ASSIST_WINDOW_S = 150e-9


def finish(figure, axes, xlabel, ylabel, path, legend_loc="best"):
    axes.set_xlabel(xlabel)
    axes.set_ylabel(ylabel)
    axes.grid(alpha=0.3)
    axes.legend(loc=legend_loc)
    figure.tight_layout()
    figure.savefig(path)


def step_plots(folder, out):
    wave = read(folder / "step.txt", ["v(clk)", "v(outp)", "v(outn)", "v(inp)", "v(inn)"])
    edges, output = sampled(wave)
    _, stimulus = sampled(wave, "v(inp)", "v(inn)")
    first = np.flatnonzero(np.abs(np.diff(stimulus)) > 0.05)[0] + 1
    ideal = biquad_samples(stimulus[first - 8:], *DESIGN)
    ideal = ideal - ideal[0] + output[first - 8]
    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=100)
    axes.step((edges[first - 8:] - edges[first]) * 1e6, output[first - 8:] * 1e3, where="post", label="transistors, tt")
    axes.step((edges[first - 8:] - edges[first]) * 1e6, ideal * 1e3, where="post", linestyle="--", label="ideal ratios")
    finish(figure, axes, "time after the input step (us)", "output (mV differential)", out / "step_tt.png")


def model_response_plot(folder, out):
    """Response of the transistors and the model from the model bench's released step, against
    the ideal ratios, with each one's departure from the ideal below."""
    names = ["v(clk)", "v(outp)", "v(outn)", "v(ready)", "v(xdut.gclk)", "v(inp)", "v(inn)"]
    frequency = np.linspace(1e3, 10e6, 800)
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(5, 4.2), dpi=100, sharex=True,
                                          gridspec_kw={"height_ratios": [2, 1]})
    ideal_impulse = np.diff(biquad_samples(np.r_[np.zeros(8), np.ones(400)], *DESIGN)[7:])
    for record, label, style in (("step.txt", "transistors, tt", "-"), ("model_step.txt", "model, tt", "--")):
        output, stimulus, after, period = released_step(read(folder / record, names))
        released = np.flatnonzero(after)
        impulse = np.diff(output[:released[STEP_SAMPLES - 1] + 1])[released[0] - 1:]
        gain = 20 * np.log10(np.abs(response(impulse, frequency, 1 / period)) / np.median(stimulus[after]))
        ideal = 20 * np.log10(np.abs(response(ideal_impulse[:impulse.size], frequency, 1 / period)))
        upper.semilogx(frequency / 1e6, gain, style, label=label)
        lower.semilogx(frequency / 1e6, gain - ideal, style, label=label)
    upper.semilogx(frequency / 1e6, 20 * np.log10(np.abs(response(ideal_impulse, frequency, 1 / period))), ":",
                   label="ideal ratios")
    upper.set_ylabel("gain (dB)")
    upper.set_ylim(-30, 15)
    upper.legend()
    lower.set_ylabel("less ideal (dB)")
    lower.set_xlabel("frequency (MHz)")
    for axes in (upper, lower):
        axes.grid(alpha=0.3, which="both")
    figure.tight_layout()
    figure.savefig(out / "model_response_tt.png")


def wakeup_plot(folder, out):
    wave = read(folder / "wakeup.txt", ["v(clk)", "v(outp)", "v(outn)", "v(ready)", "v(pd)"])
    edges, output = sampled(wave)
    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=100)
    axes.step(edges * 1e6, output * 1e3, where="post", label="output")
    axes.plot(wave["time"] * 1e6, wave["v(pd)"] * 100, label="pd (x100)")
    axes.plot(wave["time"] * 1e6, wave["v(ready)"] * 100, label="ready (x100)")
    finish(figure, axes, "time (us)", "mV differential", out / "wakeup_tt.png", legend_loc="center right")


def assist_plot(assisted, unassisted, out):
    """Integrator 1's summing node over the first cycles after release, with and without the assist."""
    names = ["v(reset)", "v(xshort.p2e)", "v(xshort.xfilter.x1p)", "v(xshort.xfilter.x1n)"]
    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=100)
    for folder, label, style in ((assisted, "assisted", "-"), (unassisted, "assist off", "--")):
        wave = read(folder / "integrator.txt", names)
        release = integrator_release(wave)
        window = (wave["time"] >= release) & (wave["time"] <= release + ASSIST_WINDOW_S)
        summing = wave["v(xshort.xfilter.x1p)"] - wave["v(xshort.xfilter.x1n)"]
        axes.plot((wave["time"][window] - release) * 1e9, summing[window] * 1e3, style, label=label)
    finish(figure, axes, "time after release (ns)", "summing node 1 (mV differential)", out / "assist_off_ss_cold.png")


def hd3_plot(folder, out):
    """HD3 of the distortion bench against its output amplitude, one run folder per amplitude."""
    points = []
    for run in sorted(folder.glob("*_amplitude_*")):
        figures = printed_figures(run / "post.log", ("hd3_dbc", "out_mvppd"))
        points.append((figures["out_mvppd"], figures["hd3_dbc"]))
    if len(points) < 2:
        raise MeasureError(f"{folder} holds {len(points)} amplitude runs, fewer than two")
    points.sort()
    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=100)
    axes.plot([point[0] for point in points], [point[1] for point in points], "o-", label="transistors, tt")
    axes.axhline(-60, color="grey", linestyle=":", label="limit at 800 mVppd")
    finish(figure, axes, "output amplitude (mVppd differential)", "HD3 (dBc)", out / "hd3_amplitude_tt.png")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", type=Path, default=Path("doc/plots"))
    commands = parser.add_subparsers(dest="command", required=True)
    signed = commands.add_parser("signoff", help="step, response and wake-up from a sign-off run")
    signed.add_argument("spec", type=Path, help="build/signoff/NAME/spec")
    model = commands.add_parser("model", help="transistors against the model (one run folder of the model bench)")
    model.add_argument("folder", type=Path)
    assist = commands.add_parser("assist", help="summing node with and without the assist (make assist-off)")
    assist.add_argument("assisted", type=Path)
    assist.add_argument("unassisted", type=Path)
    hd3 = commands.add_parser("hd3", help="HD3 against output amplitude (make hd3-amplitude)")
    hd3.add_argument("folder", type=Path, help="the distortion bench's run folders")
    args = parser.parse_args()
    args.out.mkdir(parents=True, exist_ok=True)
    if args.command == "signoff":
        step_plots(args.spec / "step" / "tt", args.out)
        wakeup_plot(args.spec / "wakeup" / "tt", args.out)
    elif args.command == "model":
        model_response_plot(args.folder, args.out)
    elif args.command == "assist":
        assist_plot(args.assisted, args.unassisted, args.out)
    else:
        hd3_plot(args.folder, args.out)


if __name__ == "__main__":
    main()
