# ===========================================================================
# noise.py    input-referred noise estimate from the noise bench
# ===========================================================================

import numpy as np

from .waveform import MeasureError, main, read, run_folder

BOLTZMANN = 1.380649e-23
KELVIN = 273.15

# capacitors in units
CIN, C1, CINT, C2, CQ = 20, 5, 30, 14, 13
GAIN = CIN / C1

NETWORKS = ["ota1_p2", "ota1_p1m", "ota2_p2", "ota2_p1m"]
NODES = ["yp", "yn", "xp", "xn"]
OP_LIMIT_MV = 10.0
OFFSET_LIMIT_MV = 50.0
POLY_TOLERANCE = 0.1

# band where the OTA noise is white and the loop holds the summing node
WHITE_BAND = (1e6, 10e6)


# ---------------------------------------------------------------------------
# Files
# ---------------------------------------------------------------------------

def read_values(path, names):
    """Values that ngspice printed as 'name = value', one a line."""
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    values = {}
    for line in path.read_text(errors="replace").splitlines():
        name, equals, value = line.partition("=")
        if not equals:
            continue
        try:
            values[name.strip().lower()] = float(value)
        except ValueError:
            raise MeasureError(f"{path}: '{line.strip()}' is not a number") from None
    if missing := [name for name in names if name not in values]:
        raise MeasureError(f"{path} lacks {', '.join(missing)}")
    if not all(np.isfinite(values[name]) for name in names):
        raise MeasureError(f"{path} holds a value that is not finite")
    return {name: values[name] for name in names}


def check_log(folder):
    """Refuse a run whose log shows KLU or an operating point that was not solved."""
    log = folder / "run.log"
    if not log.is_file():
        return
    text = log.read_text(errors="replace")
    if "Using KLU" in text:
        raise MeasureError("the simulation used KLU, which breaks .noise")
    if "Transient op started" in text:
        raise MeasureError("an operating point was found by a transient, not solved")


# ---------------------------------------------------------------------------
# Arithmetic
# ---------------------------------------------------------------------------

def band_power(frequency, density, low=None, high=None):
    """Integral of a one-sided power spectral density in V^2/Hz, each interval a power law.

    low and high narrow the band to the frequencies that lie inside it."""
    frequency, density = np.asarray(frequency, dtype=float), np.asarray(density, dtype=float)
    inside = np.ones(frequency.size, dtype=bool)
    if low is not None:
        inside &= frequency >= low * (1 - 1e-9)
    if high is not None:
        inside &= frequency <= high * (1 + 1e-9)
    frequency, density = frequency[inside], density[inside]
    if frequency.size < 2:
        raise MeasureError("fewer than two frequencies lie in the band")
    if np.any(density < 0):
        raise MeasureError("a noise density is negative")
    total = 0.0
    for f1, f2, s1, s2 in zip(frequency[:-1], frequency[1:], density[:-1], density[1:]):
        if s1 == 0 or s2 == 0:
            total += (s1 + s2) / 2 * (f2 - f1)
            continue
        slope = np.log(s2 / s1) / np.log(f2 / f1)
        if abs(slope + 1) < 1e-9:
            total += s1 * f1 * np.log(f2 / f1)
        else:
            total += s1 * f1 / (slope + 1) * ((f2 / f1) ** (slope + 1) - 1)
    return total


def loop(k_in=CIN / CINT, k_1=C1 / CINT, k_2=C2 / CINT, k_q=CQ / CINT):
    """State matrix and output row of the two integrators, state (y1, y2) at the end of p1."""
    state = np.array([[1.0, -k_1], [k_2, 1.0 - k_q]])
    output = np.array([0.0, 1.0])
    if np.max(np.abs(np.linalg.eigvals(state))) >= 1:
        raise MeasureError("the loop is not stable")
    return state, output


def energy(injection, direct=0.0, state=None, output=None):
    """Sum of squares of the response at the output to a unit sample of one source.

    The response is direct at n = 0 and output A^(n-1) injection after it. The sum over n
    comes from the discrete Lyapunov equation W = A' W A + C' C."""
    if state is None:
        state, output = loop()
    size = state.shape[0]
    gram = np.linalg.solve(np.eye(size * size) - np.kron(state.T, state.T), np.outer(output, output).ravel())
    injection = np.asarray(injection, dtype=float)
    return direct ** 2 + injection @ gram.reshape(size, size) @ injection


def ktc_variance(units, unit_farad, kelvin):
    """Differential variance of one branch: kT/C a side when sampling and again when transferring."""
    return 4 * BOLTZMANN * kelvin / (units * unit_farad)


def operating_error_mv(values):
    """Largest move of an output or summing node from the operating point in the transient, in mV."""
    return 1000 * max(abs(values[f"{network}_{node}_end"] - values[f"{network}_{node}_start"])
                      for network in NETWORKS for node in NODES)


def operating_offset_mv(values, vcm):
    """Largest distance of an output or summing node from vcm at the operating point, in mV."""
    return 1000 * max(abs(values[f"{network}_{node}_start"] - vcm) for network in NETWORKS for node in NODES)


def freeze_ratio(summing, output, branch_units):
    """(Cs + Cp) / Cint from the summing-node and output spectra of a p2 network.

    For noise that does not enter at the summing node, charge there makes the output
    (1 + (Cs + Cp) / Cint) times the summing node while the loop holds it."""
    low, high = WHITE_BAND
    ratio = np.sqrt(band_power(*output, low, high) / band_power(*summing, low, high)) - 1
    if ratio < branch_units / CINT:
        raise MeasureError(f"the summing-node parasitic comes out negative "
                           f"((Cs + Cp)/Cint {ratio:.3f} under Cs/Cint {branch_units / CINT:.3f})")
    return ratio


def estimate(kelvin, unit_farad, ota1, ota2):
    """Input-referred noise in V rms and its parts.

    ota1 and ota2 map 'x' and 'y' (summing node and output of the p2 network) and 'sampled'
    (output of the p1m network) to (frequency, density) pairs."""
    k_in, k_1, k_2, k_q = CIN / CINT, C1 / CINT, C2 / CINT, CQ / CINT
    state, output = loop(k_in, k_1, k_2, k_q)
    result = {}
    for name, spectra, branch_units in (("ota1", ota1, CIN + C1), ("ota2", ota2, C2 + CQ)):
        ratio = freeze_ratio(spectra["x"], spectra["y"], branch_units)
        summing = band_power(*spectra["x"])
        result[f"{name}_ratio"] = ratio
        result[f"{name}_x"] = np.sqrt(summing)
        result[f"{name}_frozen"] = ratio * np.sqrt(summing)
        result[f"{name}_sampled"] = np.sqrt(band_power(*spectra["sampled"]))

    # variance, injection into (y1, y2) and direct path to the output of each source
    sources = [
        ("ktc", ktc_variance(CIN, unit_farad, kelvin), [k_in, 0], 0.0),
        ("ktc", ktc_variance(C1, unit_farad, kelvin), [-k_1, 0], 0.0),
        ("ktc", ktc_variance(C2, unit_farad, kelvin), [0, k_2], 0.0),
        ("ktc", ktc_variance(CQ, unit_farad, kelvin), [0, -k_q], 0.0),
        ("ota1", result["ota1_frozen"] ** 2, [1, 0], 0.0),
        ("ota1", result["ota1_sampled"] ** 2, [0, k_2], 0.0),
        ("ota2", result["ota2_frozen"] ** 2, [0, 1], 0.0),
        ("ota2", result["ota2_sampled"] ** 2, [-k_1, -k_q], 1.0),
    ]
    parts = {"ktc": 0.0, "ota1": 0.0, "ota2": 0.0}
    for group, variance, injection, direct in sources:
        parts[group] += variance * energy(injection, direct, state, output)
    result["irn"] = np.sqrt(sum(parts.values())) / GAIN
    result.update({f"irn_{group}": np.sqrt(value) / GAIN for group, value in parts.items()})
    return result


# ---------------------------------------------------------------------------
# Bench
# ---------------------------------------------------------------------------

def spectrum(folder, tap, column="amplifiers"):
    columns = read(folder / f"noise_{tap}.txt", [column], scale="frequency")
    return columns["frequency"], columns[column]


def measure():
    folder = run_folder()
    check_log(folder)

    # operating point
    # A network left floating settles on leakage with its outputs at a rail, and the
    # transient holds that point, so the distance from vcm is checked as well.
    points = [f"{network}_{node}_{end}" for network in NETWORKS for node in NODES for end in ("start", "end")]
    operating = read_values(folder / "noise_operating.txt", points)
    kit = read_values(folder / "noise_kit.txt", ["temp_c", "vcm_v", "unit_f", "poly_ohm", "poly_density"])
    error_mv = operating_error_mv(operating)
    if error_mv > OP_LIMIT_MV:
        raise MeasureError(f"the operating point moves {error_mv:.1f} mV in a transient started from it")
    offset_mv = operating_offset_mv(operating, kit["vcm_v"])
    if offset_mv > OFFSET_LIMIT_MV:
        raise MeasureError(f"an output or summing node sits {offset_mv:.0f} mV from vcm at the operating point")

    # kit checks
    kelvin = kit["temp_c"] + KELVIN
    if kelvin <= 0 or kit["unit_f"] <= 0 or kit["poly_ohm"] <= 0:
        raise MeasureError("the temperature, unit capacitance or poly resistance is not positive")
    poly_ratio = kit["poly_density"] / (4 * BOLTZMANN * kelvin * kit["poly_ohm"])
    if abs(poly_ratio - 1) > POLY_TOLERANCE:
        raise MeasureError(f"the poly resistor makes {poly_ratio:.2f} times 4kTR")
    ktc_16 = BOLTZMANN * kelvin / (16 * kit["unit_f"])
    switch_ratio = band_power(*spectrum(folder, "swcap", "total")) / ktc_16
    native_ratio = band_power(*spectrum(folder, "natcap", "total")) / ktc_16

    # estimate
    ota1 = {"x": spectrum(folder, "ota1_p2_x"), "y": spectrum(folder, "ota1_p2_y"),
            "sampled": spectrum(folder, "ota1_p1m_y")}
    ota2 = {"x": spectrum(folder, "ota2_p2_x"), "y": spectrum(folder, "ota2_p2_y"),
            "sampled": spectrum(folder, "ota2_p1m_y")}
    result = estimate(kelvin, kit["unit_f"], ota1, ota2)

    # the frozen terms read directly as the charge left on the branch capacitors, for comparison
    charge_1 = np.sqrt(band_power(*spectrum(folder, "ota1_p2_q")))
    charge_2 = np.sqrt(band_power(*spectrum(folder, "ota2_p2_q")))

    unit_ff = 1e15 * kit["unit_f"]
    return {
        "irn_uvrms": 1e6 * result["irn"],
        "irn_ktc_uvrms": 1e6 * result["irn_ktc"],
        "irn_ota1_uvrms": 1e6 * result["irn_ota1"],
        "irn_ota2_uvrms": 1e6 * result["irn_ota2"],
        "ota1_p2_x_uvrms": 1e6 * result["ota1_x"],
        "ota1_frozen_uvrms": 1e6 * result["ota1_frozen"],
        "ota1_charge_uvrms": 1e6 * charge_1,
        "ota1_p1m_y_uvrms": 1e6 * result["ota1_sampled"],
        "ota1_cp_ff": (result["ota1_ratio"] * CINT - CIN - C1) * unit_ff,
        "ota2_p2_x_uvrms": 1e6 * result["ota2_x"],
        "ota2_frozen_uvrms": 1e6 * result["ota2_frozen"],
        "ota2_charge_uvrms": 1e6 * charge_2,
        "ota2_p1m_y_uvrms": 1e6 * result["ota2_sampled"],
        "ota2_cp_ff": (result["ota2_ratio"] * CINT - C2 - CQ) * unit_ff,
        "op_error_mv": error_mv,
        "op_offset_mv": offset_mv,
        **{f"{network}_{node}_v": operating[f"{network}_{node}_start"] for network in NETWORKS for node in NODES},
        "unit_ff": unit_ff,
        "poly_noise_ratio": poly_ratio,
        "switch_ktc_ratio": switch_ratio,
        "native_ktc_ratio": native_ratio,
    }


if __name__ == "__main__":
    main(measure)
