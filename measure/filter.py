# ===========================================================================
# filter.py    sampled filter output: step, tones and harmonics
# ===========================================================================

import numpy as np

from .waveform import MeasureError, crossings, window_mean

# The macro's output is read this long before clk falls, while the bench ADC's
# switch is still closed and p1m still connects integrator 2 to the port. The
# ADC's held value after the edge carries its switch's charge injection.
SAMPLE_LEAD_S = 1e-9
# The output is averaged over the nanosecond that ends there. ngspice's
# trapezoidal steps leave a point-to-point alternation of some 40 uV on it,
# which a single point would carry into the harmonics, and 1 ns holds two of
# the 0.5 ns steps.
SAMPLE_WINDOW_S = 1e-9
# fewest clock periods, and their largest spread about the median, that give a clock rate
CLOCK_PERIODS = 8
PERIOD_SPREAD = 0.01
# The macro's gated clock follows clk through the sequencer's clock buffer and gate;
# 5 ns covers that delay at every corner with a wide margin, and is a tenth of a period.
GATE_DELAY_S = 5e-9
GATED_CLOCK = "v(xdut.gclk)"


def _middle(signal):
    return (signal.max() + signal.min()) / 2


def release_time(wave):
    """When ready rises, which is when the integrators are released. Ready must rise once and stay high."""
    ready = wave["v(ready)"]
    if np.ptp(ready) < 0.5:
        raise MeasureError("ready never rises")
    level = _middle(ready)
    rises = crossings(wave["time"], ready, level, rising=True)
    if rises.size != 1:
        raise MeasureError(f"ready rises {rises.size} times")
    falls = crossings(wave["time"], ready, level, rising=False)
    if np.any(falls > rises[0]):
        raise MeasureError(f"ready falls after it rose at {rises[0] * 1e6:.3f} us")
    return rises[0]


def check_clock_runs(wave, start, gated=GATED_CLOCK):
    """Fail unless the macro's gated clock rises once within GATE_DELAY_S after each rising edge
    of clk from start to the end of the run.

    A whole-circuit run whose sequencer stops or doubles the gated clock after release holds the
    filter, and its figures would be read from a frozen output."""
    time, clock, inner = wave["time"], wave["v(clk)"], wave[gated]
    if np.ptp(clock) < 0.5:
        raise MeasureError("the clock does not toggle")
    edges = crossings(time, clock, _middle(clock), rising=True)
    edges = edges[(edges >= start) & (edges <= time[-1] - GATE_DELAY_S)]
    if edges.size < 2:
        raise MeasureError(f"the run holds fewer than two clock edges after {start * 1e6:.3f} us")
    inner_edges = crossings(time, inner, _middle(clock), rising=True)
    after = np.searchsorted(inner_edges, edges)
    before = np.searchsorted(inner_edges, edges + GATE_DELAY_S)
    count = before - after
    if np.any(count == 0):
        missed = edges[count == 0]
        raise MeasureError(f"the gated clock misses {missed.size} of {edges.size} cycles after "
                           f"{start * 1e6:.3f} us, the first at {missed[0] * 1e6:.3f} us")
    window = (inner_edges >= edges[0]) & (inner_edges <= edges[-1] + GATE_DELAY_S)
    if window.sum() != edges.size:
        raise MeasureError(f"the gated clock rises {window.sum()} times in {edges.size} cycles")


def clock_period(wave):
    """The bench clock's period from its falling edges, which must be regular."""
    clock = wave["v(clk)"]
    if np.ptp(clock) < 0.5:
        raise MeasureError("the clock does not toggle")
    edges = crossings(wave["time"], clock, _middle(clock), rising=False)
    if edges.size < CLOCK_PERIODS + 1:
        raise MeasureError(f"the clock falls {edges.size} times, too few to give its period")
    periods = np.diff(edges)
    middle = np.median(periods)
    if np.max(np.abs(periods - middle)) > PERIOD_SPREAD * middle:
        worst = periods[np.argmax(np.abs(periods - middle))]
        raise MeasureError(f"the clock is irregular: a period of {worst * 1e9:.2f} ns against {middle * 1e9:.2f} ns")
    return (edges[-1] - edges[0]) / (edges.size - 1)


def sampled(wave, positive="v(outp)", negative="v(outn)"):
    """The differential value over SAMPLE_WINDOW_S up to SAMPLE_LEAD_S before each falling clock
    edge, with the edge times."""
    clock = wave["v(clk)"]
    if np.ptp(clock) < 0.5:
        raise MeasureError("the clock does not toggle")
    edges = crossings(wave["time"], clock, _middle(clock), rising=False)
    edges = edges[edges - SAMPLE_LEAD_S - SAMPLE_WINDOW_S >= wave["time"][0]]
    if edges.size < 2:
        raise MeasureError("the clock has fewer than two falling edges")
    instants = edges - SAMPLE_LEAD_S
    time = wave["time"]
    return edges, (window_mean(time, wave[positive], instants, SAMPLE_WINDOW_S)
                   - window_mean(time, wave[negative], instants, SAMPLE_WINDOW_S))


def response(impulse, frequency, clock):
    """DTFT of a sampled impulse response at the given frequencies."""
    n = np.arange(len(impulse))
    return np.exp(-2j * np.pi * np.outer(np.atleast_1d(frequency), n) / clock) @ impulse


def cutoff_hz(impulse, clock):
    """First frequency at which the response falls 3.01 dB under its DC value."""
    impulse = np.asarray(impulse, dtype=float)
    dc = abs(response(impulse, 0.0, clock)[0])
    if dc < 1e-12 * max(1.0, np.abs(impulse).max()):
        raise MeasureError("the step response has no DC gain")
    target = dc / np.sqrt(2)
    grid = np.linspace(0, clock / 2, 4001)
    below = np.flatnonzero(np.abs(response(impulse, grid, clock)) < target)
    if below.size == 0:
        raise MeasureError("the response never falls 3 dB below its DC value")
    low, high = grid[below[0] - 1], grid[below[0]]
    for _ in range(60):
        middle = (low + high) / 2
        if abs(response(impulse, middle, clock)[0]) < target:
            high = middle
        else:
            low = middle
    return (low + high) / 2


def step_figures(output, stimulus, clock, settle=8):
    """Gain in dB and cutoff in Hz from output and input samples around one input step.

    Both come from the DTFT of the first difference of the output, taken from the last sample
    before the step to the end of the record; the gain is its value at DC."""
    output, stimulus = np.asarray(output, dtype=float), np.asarray(stimulus, dtype=float)
    if output.shape != stimulus.shape:
        raise MeasureError("output and input have different numbers of samples")
    jumps = np.flatnonzero(np.abs(np.diff(stimulus)) > 0.5 * np.ptp(stimulus))
    if jumps.size != 1:
        raise MeasureError(f"the input holds {jumps.size} steps, not one")
    first = jumps[0] + 1
    if first < settle or len(output) - first < 3 * settle:
        raise MeasureError("too few samples before or after the step")
    step_in = stimulus[first:].mean() - stimulus[first - settle:first].mean()
    impulse = np.diff(output[first - 1:])
    step_out = impulse.sum()
    if abs(step_in) < 1e-6 or step_out / step_in <= 0:
        raise MeasureError(f"the output moved {step_out:.4g} V for an input step of {step_in:.4g} V")
    return 20 * np.log10(step_out / step_in), cutoff_hz(impulse, clock)


def tone(samples, cycles):
    """Amplitude of the component that makes exactly the given cycles in the record."""
    samples = np.asarray(samples, dtype=float)
    spectrum = np.fft.rfft(samples - samples.mean())
    if cycles <= 0 or cycles >= len(spectrum) - 1:
        raise MeasureError(f"{cycles} cycles do not fit a record of {len(samples)} samples")
    return 2 * abs(spectrum[cycles]) / len(samples)


def tone_cycles(frequency, period, length):
    """Whole cycles that a tone makes in a record of length samples; it must make a whole number."""
    cycles = frequency * period * length
    if round(cycles) < 1 or abs(cycles - round(cycles)) > 1e-3:
        raise MeasureError(f"a {frequency / 1e3:g} kHz tone makes {cycles:.4f} cycles in {length} samples "
                           f"of {period * 1e9:.3f} ns, not a whole number")
    return round(cycles)


def fundamental(samples, cycles):
    """Amplitude of the tone of the given cycles, which must be the strongest component of the record."""
    samples = np.asarray(samples, dtype=float)
    level = tone(samples, cycles)
    strongest = 1 + np.argmax(np.abs(np.fft.rfft(samples - samples.mean()))[1:])
    if level <= 0 or strongest != cycles:
        raise MeasureError(f"the strongest component makes {strongest} cycles in the record, not {cycles}")
    return level


def harmonic_dbc(samples, cycles, order):
    """Level of a harmonic against the fundamental, for a tone of a whole number of cycles."""
    return 20 * np.log10(max(tone(samples, order * cycles), 1e-15) / fundamental(samples, cycles))
