# ===========================================================================
# waveform.py    reading ngspice waveform files and sampling them
# ===========================================================================

import os
import sys
from pathlib import Path

import numpy as np


class MeasureError(Exception):
    """A waveform is missing, garbled or does not hold what was measured."""


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("SIGNOFF_DIR is not set")
    return Path(folder)


def read(path, names=None, scale="time"):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames.

    The first column must be the scale (time, which may not run backwards, or frequency, which
    must rise from above zero); scale=None reads a file without one. Returns {name: array} for
    the scale and each requested vector, or for every column when names is None."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    lines = [line for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if len(lines) < 3:
        raise MeasureError(f"{path} holds no data")
    header = [word.lower() for word in lines[0].split()]
    rows = [line.split() for line in lines[1:]]
    if any(len(row) != len(header) for row in rows):
        raise MeasureError(f"{path} has a row that does not match its {len(header)} columns of names")
    try:
        data = np.array([[float(word) for word in row] for row in rows])
    except ValueError as error:
        raise MeasureError(f"{path} has a line that is not numbers: {error}") from None
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path} holds a value that is not finite")
    columns = {name: data[:, index] for index, name in enumerate(header)}
    if scale is not None:
        if header[0] != scale:
            raise MeasureError(f"{path} starts with {header[0]}, not {scale}")
        if scale == "time" and np.any(np.diff(columns["time"]) < 0):
            raise MeasureError(f"{path}: time runs backwards")
        if scale == "frequency" and (columns["frequency"][0] <= 0 or np.any(np.diff(columns["frequency"]) <= 0)):
            raise MeasureError(f"{path}: the frequencies do not rise from above zero")
    if names is None:
        return columns
    wanted = ([scale] if scale else []) + [name.lower() for name in names]
    if missing := [name for name in wanted if name not in columns]:
        raise MeasureError(f"{path} lacks {', '.join(missing)} (it has {', '.join(header)})")
    return {name: columns[name] for name in wanted}


def crossings(time, signal, level, rising):
    """Times at which the signal crosses the level in one direction, interpolated."""
    above = signal > level
    edges = np.flatnonzero(above[1:] != above[:-1])
    edges = edges[above[edges + 1] == rising]
    share = (level - signal[edges]) / (signal[edges + 1] - signal[edges])
    return time[edges] + share * (time[edges + 1] - time[edges])


def sample(time, signal, instants):
    """The signal at each instant, interpolated; every instant must lie inside the record."""
    instants = np.asarray(instants, dtype=float)
    if instants.size and (instants.min() < time[0] or instants.max() > time[-1]):
        raise MeasureError("a sampling instant lies outside the record")
    return np.interp(instants, time, signal)


def window_mean(time, signal, ends, width):
    """Mean of the signal, linear between its points, over the width that ends at each instant."""
    ends = np.asarray(ends, dtype=float)
    if ends.size and (ends.min() - width < time[0] or ends.max() > time[-1]):
        raise MeasureError("an averaging window lies outside the record")
    means = []
    for end in ends:
        inside = (time > end - width) & (time < end)
        points = np.r_[end - width, time[inside], end]
        means.append(np.trapezoid(np.interp(points, time, signal), points) / width)
    return np.array(means)


def printed_figures(path, names):
    """Figures printed once each as 'name = value' in a log."""
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    found = {}
    for line in path.read_text().splitlines():
        name, equals, value = (part.strip() for part in line.partition("="))
        if not equals or name not in names:
            continue
        if name in found:
            raise MeasureError(f"{path}: {name} is printed twice")
        try:
            found[name] = float(value)
        except ValueError:
            raise MeasureError(f"{path}: {name} reads '{value}', not a number") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasureError(f"{path}: {', '.join(missing)} not printed")
    return found


def report(figures):
    """Print figures as signoff reads them, one 'name = value' a line."""
    for name, value in figures.items():
        if not np.isfinite(value):
            raise MeasureError(f"{name} is not finite")
        print(f"{name} = {value:.6g}")


def main(measure):
    """Run a bench's measurement, and exit non-zero with the reason if it cannot be made."""
    try:
        report(measure())
    except MeasureError as error:
        print(f"measurement failed: {error}", file=sys.stderr)
        sys.exit(1)
