# ===========================================================================
# integrator.py    settling errors and assisted charge share of the integrators
# ===========================================================================
"""Each sampled value of a 20 MHz copy of the filter is compared with the same
value in a copy clocked five times slower, cycle by cycle from one reset
release, as ratios that do not depend on the state: the output step of an
integrator over its charge (p2), and a sampled voltage over the output that
it samples (p1). The assisting share is the charge that the assisting
capacitors deliver in p2a over the charge that the integrating capacitor
takes in the whole of p2."""

import numpy as np

from .waveform import MeasureError, crossings, main, read, run_folder

UNITS = {"cin": 20, "c1": 5, "cint": 30, "c2": 14, "cq": 13,
         "ca1_in": 40, "ca1_fb": 10, "ca2_c2": 28, "ca2_cq": 26}
FAST = ("xshort", "xlong")
REFERENCE = "xslow"
CYCLES = 8
NODES = ("x1 y1 a1 cai caf tin bin t1 b1 t2 b2 x2 y2 a2 cb cq tq bq").split()


# ---------------------------------------------------------------------------
# Arithmetic on per-cycle values
# ---------------------------------------------------------------------------

def relative_errors(fast, reference, floor):
    """fast / reference - 1 for each cycle whose reference magnitude exceeds floor."""
    fast, reference = np.asarray(fast, dtype=float), np.asarray(reference, dtype=float)
    used = np.abs(reference) > floor
    if not used.any():
        raise MeasureError("no cycle is large enough to judge")
    return fast[used] / reference[used] - 1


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

def phase_edges(wave, copy, phase, rising):
    signal = wave[f"v({copy}.{phase})"]
    return crossings(wave["time"], signal, (signal.max() + signal.min()) / 2, rising)


def differential(wave, copy, node, instants):
    time = wave["time"]
    plus = np.interp(instants, time, wave[f"v({copy}.xfilter.{node}p)"])
    minus = np.interp(instants, time, wave[f"v({copy}.xfilter.{node}n)"])
    return plus - minus


def release_time(wave):
    reset = wave["v(reset)"]
    falls = crossings(wave["time"], reset, (reset.max() + reset.min()) / 2, rising=False)
    if falls.size != 1:
        raise MeasureError(f"reset falls {falls.size} times")
    return falls[0]


def cycles(wave, copy, release, count=CYCLES):
    """Per-cycle values of one copy for the first count transfers after the reset release."""
    sampled = phase_edges(wave, copy, "p1e", rising=False)
    sampled = sampled[sampled > release]
    ended = phase_edges(wave, copy, "p2e", rising=False)
    assist_on = phase_edges(wave, copy, "p2a", rising=True)
    assist_off = phase_edges(wave, copy, "p2a", rising=False)
    rows = []
    for start in sampled:
        after = ended[ended > start]
        on, off = assist_on[assist_on > start], assist_off[assist_off > start]
        if after.size == 0 or on.size == 0 or off.size == 0 or on[0] > after[0]:
            break
        rows.append((start, on[0] - 0.2e-9, off[0] + 0.2e-9, after[0]))
    rows = np.array(rows)
    if len(rows) < count + 1:
        raise MeasureError(f"{copy} holds {len(rows)} transfers, not {count + 1}")
    start, on, off, end = rows[:count + 1].T

    def d(node, instants):
        return differential(wave, copy, node, instants)

    units = UNITS
    charge1 = units["cin"] * (d("bin", start) - d("tin", start)) + units["c1"] * (d("b1", start) - d("t1", start))
    charge2 = units["c2"] * (d("b2", start) - d("t2", start)) + units["cq"] * (d("bq", start) - d("tq", start))
    step1 = d("y1", end) - d("y1", start)
    step2 = d("y2", end) - d("y2", start)
    assist1 = units["ca1_in"] * (d("a1", on) - d("cai", on) - d("a1", off) + d("cai", off)) + \
        units["ca1_fb"] * (d("a1", on) - d("caf", on) - d("a1", off) + d("caf", off))
    assist2 = units["ca2_c2"] * (d("a2", on) - d("cb", on) - d("a2", off) + d("cb", off)) + \
        units["ca2_cq"] * (d("a2", on) - d("cq", on) - d("a2", off) + d("cq", off))
    taken1 = units["cint"] * ((d("y1", end) - d("x1", end)) - (d("y1", start) - d("x1", start)))
    taken2 = units["cint"] * ((d("y2", end) - d("x2", end)) - (d("y2", start) - d("x2", start)))
    # p1: what C2 and CQ took against the outputs they sampled, which were set at the previous p2e
    sample2 = (d("b2", start) - d("t2", start))[1:] / d("y1", end)[:-1]
    sample_q = (d("bq", start) - d("tq", start))[1:] / d("y2", end)[:-1]
    return {
        "p2_1": (step1 / charge1)[1:], "charge1": charge1[1:],
        "p2_2": (step2 / charge2)[1:], "charge2": charge2[1:],
        "p1_2": sample2, "level1": d("y1", end)[:-1],
        "p1_q": sample_q, "level2": d("y2", end)[:-1],
        "assist1": assist1[1:], "taken1": taken1[1:],
        "assist2": assist2[1:], "taken2": taken2[1:],
    }


def figures(per_copy, floor_charge=0.05, floor_level=0.01):
    reference = per_copy[REFERENCE]
    settle_p2, settle_p1, shares = [], [], []
    for copy in FAST:
        values = per_copy[copy]
        for ratio, charge in (("p2_1", "charge1"), ("p2_2", "charge2")):
            used = np.abs(reference[charge]) > floor_charge
            settle_p2.append(relative_errors(values[ratio][used], reference[ratio][used], 0))
        for ratio, level in (("p1_2", "level1"), ("p1_q", "level2")):
            used = np.abs(reference[level]) > floor_level
            settle_p1.append(relative_errors(values[ratio][used], reference[ratio][used], 0))
        shares += [share(values["assist1"], values["taken1"]), share(values["assist2"], values["taken2"])]
    return {"settle_p2_pct": 100 * worst_magnitude(*settle_p2), "settle_p1_pct": 100 * worst_magnitude(*settle_p1),
            "share_pct": 100 * min(shares), "share1_pct": 100 * min(shares[0::2]), "share2_pct": 100 * min(shares[1::2])}


def measure():
    names = ["v(reset)"] + [f"v({copy}.{phase})" for copy in (*FAST, REFERENCE) for phase in ("p1e", "p2e", "p2a")]
    names += [f"v({copy}.xfilter.{node}{side})" for copy in (*FAST, REFERENCE) for node in NODES for side in "pn"]
    wave = read(run_folder() / "integrator.txt", names)
    release = release_time(wave)
    return figures({copy: cycles(wave, copy, release) for copy in (*FAST, REFERENCE)})


if __name__ == "__main__":
    main(measure)
