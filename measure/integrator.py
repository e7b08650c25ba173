# ===========================================================================
# integrator.py    settling errors and assisted charge share of the integrators
# ===========================================================================
"""Per-cycle settling and assist figures of both integrators, from copies of
the filter clocked at 45 % and 55 % duty after one reset release.

p2: the charge still missing at the end of the transfer is (Cs + Cp) times
the summing-node voltage at p2e against its value at the end of the
following p1, when the summing node is isolated and settled. That difference
holds a static part that follows the output (finite gain) and a settling
part that follows the output step; a least-squares fit over the cycles
separates them, and the settling part over the step is the error. p1: what C2 (or CQ) holds when
p1e opens, against the output that it samples as it stood at the end of the
previous p2. The assisting share is the charge that the assisting capacitors
deliver in p2a over the charge that the integrating capacitor takes in the
whole of p2."""

import numpy as np

from .waveform import MeasureError, crossings, main, read, run_folder

UNITS = {"cin": 20, "c1": 5, "cint": 30, "c2": 14, "cq": 13,
         "ca1_in": 40, "ca1_fb": 10, "ca2_c2": 28, "ca2_cq": 26}
# Summing-node parasitic in units: the main OTA's input (0.25 pF), the
# top-plate switches and the wire, an estimate
PARASITIC_UNITS = 5.5
COPIES = ("xshort", "xlong")
# Sampled plates are read this long before the p1e edge crosses mid-supply,
# where the top-plate switch has just opened; at the crossing itself its
# charge injection already moves the plates.
SAMPLE_LEAD_S = 0.3e-9
CYCLES = 8
NODES = ("x1 y1 a1 cai caf tin bin t1 b1 t2 b2 x2 y2 a2 cb cq tq bq").split()


# ---------------------------------------------------------------------------
# Arithmetic on per-cycle values
# ---------------------------------------------------------------------------

def p2_error(dynamic, static, output, step, branch_units):
    """Settling error of the transfer and the static error per volt of output, fitted over the cycles."""
    dynamic, static, output, step = (np.asarray(value, dtype=float) for value in (dynamic, static, output, step))
    if dynamic.size < 3:
        raise MeasureError("three or more cycles are needed to separate settling from gain")
    missing = (branch_units + PARASITIC_UNITS) * (dynamic - static) / UNITS["cint"]
    regressors = np.column_stack([output, step])
    if np.linalg.matrix_rank(regressors) < 2:
        raise MeasureError("the output and its steps do not vary independently over the cycles")
    (static_part, settling), *_ = np.linalg.lstsq(regressors, missing, rcond=None)
    return settling, static_part


def p1_errors(held, sampled, floor=0.01):
    """Sampled value over the output it samples, less one, for outputs above floor."""
    held, sampled = np.asarray(held, dtype=float), np.asarray(sampled, dtype=float)
    used = np.abs(sampled) > floor
    if not used.any():
        raise MeasureError("no sampled output is large enough to judge")
    return held[used] / sampled[used] - 1


def worst_magnitude(*groups):
    """The largest magnitude over every group of errors."""
    values = np.concatenate([np.abs(np.asarray(group, dtype=float)) for group in groups])
    if values.size == 0:
        raise MeasureError("no value to judge")
    return values.max()


def share(delivered, taken):
    """Least-squares share of the taken charge that the delivered charge covers."""
    delivered, taken = np.asarray(delivered, dtype=float), np.asarray(taken, dtype=float)
    energy = np.dot(taken, taken)
    if energy <= 0:
        raise MeasureError("the integrating capacitor took no charge")
    return np.dot(delivered, taken) / energy


# ---------------------------------------------------------------------------
# Per-cycle values from the waveforms
# ---------------------------------------------------------------------------

def edges_of(wave, name, rising):
    signal = wave[name]
    if np.ptp(signal) < 0.5:
        raise MeasureError(f"{name} does not toggle")
    return crossings(wave["time"], signal, (signal.max() + signal.min()) / 2, rising)


def release_time(wave):
    falls = edges_of(wave, "v(reset)", rising=False)
    if falls.size != 1:
        raise MeasureError(f"reset falls {falls.size} times")
    return falls[0]


def cycles(wave, copy, release, count=CYCLES):
    """Per-cycle values of one copy for the first count transfers after the reset release."""
    sampled = edges_of(wave, f"v({copy}.p1e)", rising=False)
    ended = edges_of(wave, f"v({copy}.p2e)", rising=False)
    assist_on = edges_of(wave, f"v({copy}.p2a)", rising=True)
    assist_off = edges_of(wave, f"v({copy}.p2a)", rising=False)
    rows = []
    for start in sampled[sampled > release]:
        after = ended[ended > start]
        on, off = assist_on[assist_on > start], assist_off[assist_off > start]
        following = sampled[sampled > start]
        if not (after.size and on.size and off.size and following.size) or on[0] > after[0]:
            break
        rows.append((start, on[0] - 0.2e-9, off[0] + 0.2e-9, after[0], following[0]))
    if len(rows) < count:
        raise MeasureError(f"{copy} holds {len(rows)} whole transfers after the release, not {count}")
    start, on, off, end, next_start = np.array(rows[:count]).T
    time = wave["time"]

    def d(node, instants):
        plus = np.interp(instants, time, wave[f"v({copy}.xfilter.{node}p)"])
        return plus - np.interp(instants, time, wave[f"v({copy}.xfilter.{node}n)"])

    def across(plate, other, instants):
        return d(plate, instants) - d(other, instants)

    units = UNITS
    return {
        "p2_1": p2_error(d("x1", end), d("x1", next_start), d("y1", end), d("y1", end) - d("y1", start),
                         units["cin"] + units["c1"]),
        "p2_2": p2_error(d("x2", end), d("x2", next_start), d("y2", end), d("y2", end) - d("y2", start),
                         units["c2"] + units["cq"]),
        # C2 samples y1, CQ samples y2 crossed, at the p1e edge after each transfer
        "p1_2": p1_errors(across("b2", "t2", next_start - SAMPLE_LEAD_S), d("y1", end)),
        "p1_q": p1_errors(across("bq", "tq", next_start - SAMPLE_LEAD_S), -d("y2", end)),
        "assist1": units["ca1_in"] * (across("a1", "cai", on) - across("a1", "cai", off))
        + units["ca1_fb"] * (across("a1", "caf", on) - across("a1", "caf", off)),
        "taken1": units["cint"] * (across("y1", "x1", end) - across("y1", "x1", start)),
        "assist2": units["ca2_c2"] * (across("a2", "cb", on) - across("a2", "cb", off))
        + units["ca2_cq"] * (across("a2", "cq", on) - across("a2", "cq", off)),
        "taken2": units["cint"] * (across("y2", "x2", end) - across("y2", "x2", start)),
    }


def figures(per_copy):
    settle_p2 = [[per_copy[copy][key][0]] for copy in per_copy for key in ("p2_1", "p2_2")]
    static = [[per_copy[copy][key][1]] for copy in per_copy for key in ("p2_1", "p2_2")]
    settle_p1 = [per_copy[copy][key] for copy in per_copy for key in ("p1_2", "p1_q")]
    shares = {key: min(share(per_copy[copy][f"assist{key}"], per_copy[copy][f"taken{key}"]) for copy in per_copy)
              for key in ("1", "2")}
    return {"settle_p2_pct": 100 * worst_magnitude(*settle_p2), "settle_p1_pct": 100 * worst_magnitude(*settle_p1),
            "static_p2_pct_per_v": 100 * worst_magnitude(*static),
            "share_pct": 100 * min(shares.values()), "share1_pct": 100 * shares["1"], "share2_pct": 100 * shares["2"]}


def measure():
    names = ["v(reset)"] + [f"v({copy}.{phase})" for copy in COPIES for phase in ("p1e", "p2e", "p2a")]
    names += [f"v({copy}.xfilter.{node}{side})" for copy in COPIES for node in NODES for side in "pn"]
    wave = read(run_folder() / "integrator.txt", names)
    release = release_time(wave)
    return figures({copy: cycles(wave, copy, release) for copy in COPIES})


if __name__ == "__main__":
    main(measure)
