# ===========================================================================
# stability.py    phase margins and operating-point check
# ===========================================================================

from pathlib import Path

import numpy as np

from .waveform import MeasureError, main, read, run_folder

NETWORKS = ["p1pc", "p1m", "p2a", "p2", "reset"]

# The common-mode loop is open in reset, where cmfb is held at cmref.
LOOPS = {
    "main": (["main1", "main2"], NETWORKS),
    "cm":   (["common1", "common2"], NETWORKS[:-1]),
    "aux":  (["follower1p", "follower1n", "follower2p", "follower2n"], NETWORKS),
}


# ---------------------------------------------------------------------------
# Files
# ---------------------------------------------------------------------------

def loop_gain(path, name):
    """Frequency and the complex loop gain held in columns NAME_re and NAME_im."""
    columns = read(path, [f"{name}_re", f"{name}_im"], scale="frequency")
    return columns["frequency"], columns[f"{name}_re"] + 1j * columns[f"{name}_im"]


# ---------------------------------------------------------------------------
# Margins
# ---------------------------------------------------------------------------

def phase_deg(gain):
    """Continuous phase, starting between -270 and +90 deg.

    A negative-feedback loop starts near 0 deg, so a first value above +90 deg
    is taken as already past -180 deg."""
    phase = np.degrees(np.unwrap(np.angle(gain)))
    return phase + 360 * np.floor((90 - phase[0]) / 360)


def margin(frequency, gain):
    """Smallest phase margin over every unity-gain crossing, and its frequency.

    Returns None for a loop whose gain stays below unity across the sweep."""
    level = 20 * np.log10(np.abs(gain))
    if level[-1] >= 0:
        raise MeasureError("loop gain is still above unity at the end of the sweep")
    phase = phase_deg(gain)
    above = level >= 0
    edges = np.flatnonzero(above[1:] != above[:-1])
    if edges.size == 0:
        return None
    share = level[edges] / (level[edges] - level[edges + 1])
    decades = np.log10(frequency)
    crossing = 10 ** (decades[edges] + share * (decades[edges + 1] - decades[edges]))
    margins = 180 + phase[edges] + share * (phase[edges + 1] - phase[edges])
    worst = np.argmin(margins)
    return margins[worst], crossing[worst]


def worst(results):
    """The smallest margin of {label: (margin, frequency) or None}, with its label."""
    judged = {label: result for label, result in results.items() if result is not None}
    if not judged:
        raise MeasureError("no loop reaches unity gain")
    label = min(judged, key=lambda name: judged[name][0])
    return judged[label][0], label


def operating_error_mv(path):
    """Largest drift of any node from the operating point to the end of the transient."""
    nodes = [values for name, values in read(path).items() if name != "time"]
    if not nodes:
        raise MeasureError(f"{path} holds no node")
    return 1000 * max(abs(values[-1] - values[0]) for values in nodes)


# ---------------------------------------------------------------------------
# Bench
# ---------------------------------------------------------------------------

def network_line(network, results):
    """One line per network: each loop's margin and crossover, or why it has none."""
    parts = []
    for kind, (names, networks) in LOOPS.items():
        if network not in networks:
            parts.append(f"{kind} open")
            continue
        found = [results[kind][f"{name} {network}"] for name in names]
        if all(result is None for result in found):
            parts.append(f"{kind} below unity gain")
            continue
        margins = "/".join("-" if result is None else f"{result[0]:.1f}" for result in found)
        crossings = "/".join("-" if result is None else f"{result[1] / 1e6:.0f}" for result in found)
        parts.append(f"{kind} {margins} deg at {crossings} MHz")
    return f"network {network:6s} " + ", ".join(parts)


def measure(folder=None):
    folder = Path(folder) if folder else run_folder()
    results = {}
    for kind, (names, networks) in LOOPS.items():
        results[kind] = {}
        for name in names:
            for network in networks:
                frequency, gain = loop_gain(folder / f"{network}{name}.txt", name)
                try:
                    results[kind][f"{name} {network}"] = margin(frequency, gain)
                except MeasureError as error:
                    raise MeasureError(f"{name} in {network}: {error}") from None
    for network in NETWORKS:
        print(network_line(network, results))
    figures = {}
    for kind in LOOPS:
        value, label = worst(results[kind])
        print(f"worst {kind} loop: {label}")
        figures[f"{kind}_pm_deg"] = value
    errors = [operating_error_mv(folder / f"{network}settle.txt") for network in NETWORKS]
    figures["op_error_mv"] = max(errors)
    return figures


if __name__ == "__main__":
    main(measure)
