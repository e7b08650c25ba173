# ===========================================================================
# figures.py    OTA figures, phase windows, step records and IM3
# ===========================================================================

import numpy as np

from measure.filter import check_clock_runs, clock_period, release_time, sampled, step_figures, tone
from measure.waveform import MeasureError, crossings

# fewest sweep points, and the least span of output, that give the cubic term
SWEEP_POINTS = 11
SWEEP_SPAN_V = 0.2


# ---------------------------------------------------------------------------
# Main OTA
# ---------------------------------------------------------------------------

def ota_gain(output, needed):
    """DC gain and cubic term from a sweep of the differential output against the differential
    input that holds it. The input is fitted as g0 + g1 y + g2 y^2 + g3 y^3, so A0 = 1/g1 and the
    cubic term is g3/g1, in 1/V^2: the gain at output y is A0 / (1 + cubic y^2)."""
    output, needed = np.asarray(output, dtype=float), np.asarray(needed, dtype=float)
    if output.shape != needed.shape or output.size < SWEEP_POINTS:
        raise MeasureError(f"the gain sweep holds {output.size} points, fewer than {SWEEP_POINTS}")
    if output.min() > -SWEEP_SPAN_V / 2 or output.max() < SWEEP_SPAN_V / 2:
        raise MeasureError(f"the output sweeps {output.min():.3f} to {output.max():.3f} V, "
                           f"not across +-{SWEEP_SPAN_V / 2:g} V")
    g3, _, g1, _ = np.polyfit(output, needed, 3)
    if g1 <= 0:
        raise MeasureError(f"the OTA's gain is not positive (input slope {g1:.3g})")
    return 1 / g1, g3 / g1


def gbw_hz(frequency, gain_db):
    """Unity-gain frequency, interpolated in log frequency at the first fall through 0 dB."""
    frequency, gain_db = np.asarray(frequency, dtype=float), np.asarray(gain_db, dtype=float)
    if frequency.size < 2 or gain_db[0] <= 0:
        raise MeasureError("the open-loop gain is not above 0 dB at the lowest frequency")
    below = np.flatnonzero(gain_db <= 0)
    if below.size == 0:
        raise MeasureError("the open-loop gain never falls to 0 dB")
    index = below[0]
    share = gain_db[index - 1] / (gain_db[index - 1] - gain_db[index])
    return 10 ** (np.log10(frequency[index - 1]) + share * np.log10(frequency[index] / frequency[index - 1]))


def unit_capacitance(capacitance):
    """The unit capacitor's value, which must not change with frequency."""
    capacitance = np.asarray(capacitance, dtype=float)
    if capacitance.size == 0 or capacitance.min() <= 0:
        raise MeasureError("the unit capacitor reads no positive capacitance")
    if np.ptp(capacitance) > 1e-3 * capacitance.mean():
        raise MeasureError("the unit capacitor's value changes with frequency")
    return float(np.median(capacitance))


# ---------------------------------------------------------------------------
# Step records
# ---------------------------------------------------------------------------

def phase_width(wave, name, start):
    """Median width in seconds of the high pulses of a phase after start."""
    time, phase = wave["time"], wave[name]
    if np.ptp(phase) < 0.5:
        raise MeasureError(f"{name} does not toggle")
    level = (phase.max() + phase.min()) / 2
    rises = crossings(time, phase, level, rising=True)
    falls = crossings(time, phase, level, rising=False)
    rises = rises[rises > start]
    widths = [falls[falls > rise][0] - rise for rise in rises if np.any(falls > rise)]
    if len(widths) < 4:
        raise MeasureError(f"{name} has fewer than four pulses after {start * 1e6:.3f} us")
    return float(np.median(widths))


def released_step(wave):
    """Output samples, the held input seen as a step at release, a mask of the samples after
    release and the clock period, from a record in which the integrators leave reset into a
    constant input."""
    release = release_time(wave)
    check_clock_runs(wave, release)
    period = clock_period(wave)
    edges, output = sampled(wave)
    _, held = sampled(wave, "v(inp)", "v(inn)")
    stimulus = np.where(edges > release, held, 0.0)
    return output, stimulus, edges > release, period


def released_cutoff(output, stimulus, after, period, count):
    """Gain in dB and cutoff in Hz from a released step, keeping count samples after release."""
    last = np.flatnonzero(after)
    if last.size < count:
        raise MeasureError(f"the record holds {last.size} samples after release, not {count}")
    end = last[count - 1] + 1
    return step_figures(output[:end], stimulus[:end], 1 / period)


def error_pct(model, transistors):
    """|model / transistors - 1| in %."""
    if transistors <= 0 or model <= 0:
        raise MeasureError(f"a cutoff is not positive (model {model:.4g}, transistors {transistors:.4g})")
    return 100 * abs(model / transistors - 1)


# ---------------------------------------------------------------------------
# Two tones
# ---------------------------------------------------------------------------

def im3_dbc(samples, first, second):
    """Worse third-order product (2 f1 - f2 or 2 f2 - f1) against the weaker tone, for tones
    of whole numbers of cycles in the record."""
    samples = np.asarray(samples, dtype=float)
    lower, upper = 2 * first - second, 2 * second - first
    if first == second or min(lower, upper) < 1 or max(lower, upper) >= samples.size // 2:
        raise MeasureError(f"tones of {first} and {second} cycles do not fit a record of {samples.size}")
    tones = [tone(samples, cycles) for cycles in (first, second)]
    if min(tones) <= 0:
        raise MeasureError("a tone is missing from the record")
    strongest = np.argsort(np.abs(np.fft.rfft(samples - samples.mean())))[-2:]
    if set(strongest) != {first, second}:
        raise MeasureError(f"the two strongest components make {sorted(strongest)} cycles, not {first} and {second}")
    products = [tone(samples, cycles) for cycles in (lower, upper)]
    return 20 * np.log10(max(max(products), 1e-15) / min(tones))
