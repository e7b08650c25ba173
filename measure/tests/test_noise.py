# ===========================================================================
# test_noise.py    noise estimate arithmetic against known answers
# ===========================================================================

import numpy as np
import pytest

from measure import noise
from measure.noise import (BOLTZMANN, CIN, C1, C2, CINT, CQ, band_power, energy, estimate, loop,
                           operating_error_mv, operating_offset_mv)
from measure.tests.synthetic import biquad_samples
from measure.waveform import MeasureError, read

K_IN, K_1, K_2, K_Q = CIN / CINT, C1 / CINT, C2 / CINT, CQ / CINT
KELVIN = 398.15
UNIT = 53e-15
FREQUENCY = np.logspace(3, 10, 141)
SOURCES = ["x", "a_in", "a_1", "a_2", "a_q", "s1", "s2", "e1", "e2"]


def response(source, steps=600):
    """Output samples after a unit sample of one source, from the state equations as written."""
    y1 = y2 = 0.0
    out = []
    for n in range(steps):
        u = {name: float(n == 0 and name == source) for name in SOURCES}
        out.append(y2 + u["e2"])
        y1, y2 = (y1 + K_IN * (u["x"] + u["a_in"]) - K_1 * (y2 + u["e2"] + u["a_1"]) + u["s1"],
                  y2 + K_2 * (y1 + u["e1"] + u["a_2"]) - K_Q * (y2 + u["e2"] + u["a_q"]) + u["s2"])
    return np.array(out)


def white(level, low=1e6, high=1e8):
    """A density that is level between low and high and a thousand times lower elsewhere."""
    density = np.where((FREQUENCY >= low) & (FREQUENCY <= high), level, level * 1e-3)
    return FREQUENCY, density


def spectra(summing, ratio, sampled):
    """p2 summing-node and output spectra with a known (Cs + Cp)/Cint, and the p1m output."""
    frequency, density = white(summing)
    return {"x": (frequency, density), "y": (frequency, (1 + ratio) ** 2 * density), "sampled": white(sampled)}


def reference(variances):
    """Input-referred noise from direct sums over the state equations."""
    total = sum(variance * np.sum(response(source) ** 2) for source, variance in variances.items())
    return np.sqrt(total) / 4


def ktc_variances(kelvin=KELVIN, unit=UNIT):
    return {source: 4 * BOLTZMANN * kelvin / (units * unit)
            for source, units in [("a_in", CIN), ("a_1", C1), ("a_2", C2), ("a_q", CQ)]}


def ota_variances(first, second):
    """Variances of s1, e1, s2, e2 for the spectra given to estimate."""
    result = {}
    for name, given in (("1", first), ("2", second)):
        summing, ratio, sampled = given
        result[f"s{name}"] = ratio ** 2 * band_power(*white(summing))
        result[f"e{name}"] = band_power(*white(sampled))
    return result


# summing-node density, (Cs + Cp)/Cint and p1m output density of each OTA
FIRST = (6e-17, 1.07, 9e-17)
SECOND = (5e-17, 1.14, 4e-17)


# Folding integral

def test_thermal_noise_of_r_into_c_gives_kt_over_c():
    resistance, capacitance = 100e3, 1e-12
    density = 4 * BOLTZMANN * KELVIN * resistance / (1 + (2 * np.pi * FREQUENCY * resistance * capacitance) ** 2)
    corner = 1 / (2 * np.pi * resistance * capacitance)
    in_band = 2 / np.pi * (np.arctan(FREQUENCY[-1] / corner) - np.arctan(FREQUENCY[0] / corner))
    kt_c = BOLTZMANN * KELVIN / capacitance
    assert band_power(FREQUENCY, density) == pytest.approx(kt_c * in_band, rel=1e-3)
    assert band_power(FREQUENCY, density) == pytest.approx(kt_c, rel=2e-3)


def test_power_laws_are_integrated_exactly():
    flicker = 1e-12 / FREQUENCY
    assert band_power(FREQUENCY, flicker) == pytest.approx(1e-12 * np.log(1e7), rel=1e-12)
    rolloff = 1e-2 / FREQUENCY ** 2
    assert band_power(FREQUENCY, rolloff) == pytest.approx(1e-2 * (1e-3 - 1e-10), rel=1e-12)


def test_band_limits_cut_the_integral():
    frequency, density = white(1e-16)
    assert band_power(frequency, density, 1e6, 1e8) == pytest.approx(1e-16 * (1e8 - 1e6), rel=1e-12)


def test_negative_density_fails():
    with pytest.raises(MeasureError, match="negative"):
        band_power(FREQUENCY, np.full(FREQUENCY.size, -1e-18))


# Impulse-response energy

def test_energy_of_a_first_order_loop():
    state, output = np.array([[0.6]]), np.array([1.0])
    assert energy([0.5], 0.0, state, output) == pytest.approx(0.25 / (1 - 0.36), rel=1e-12)
    assert energy([0.5], 2.0, state, output) == pytest.approx(4 + 0.25 / (1 - 0.36), rel=1e-12)


@pytest.mark.parametrize("source, injection, direct", [
    ("a_in", [K_IN, 0], 0.0), ("a_1", [-K_1, 0], 0.0), ("a_2", [0, K_2], 0.0), ("a_q", [0, -K_Q], 0.0),
    ("s1", [1, 0], 0.0), ("s2", [0, 1], 0.0), ("e1", [0, K_2], 0.0), ("e2", [-K_1, -K_Q], 1.0)])
def test_energy_matches_a_direct_sum(source, injection, direct):
    assert energy(injection, direct) == pytest.approx(np.sum(response(source) ** 2), rel=1e-9)


def test_signal_response_agrees_with_the_filter_model():
    stimulus = np.r_[0.0, 1.0, np.zeros(600)]
    impulse = biquad_samples(stimulus, K_IN, K_1, K_2, K_Q)[2:]
    assert impulse.sum() == pytest.approx(4.0, rel=1e-9)
    assert energy([K_IN, 0]) == pytest.approx(np.sum(impulse ** 2), rel=1e-9)


def test_unstable_loop_fails():
    with pytest.raises(MeasureError, match="stable"):
        loop(k_q=2.5)


# Estimate

def test_estimate_matches_the_state_equations():
    result = estimate(KELVIN, UNIT, spectra(*FIRST), spectra(*SECOND))
    ktc = ktc_variances()
    ota = ota_variances(FIRST, SECOND)
    assert result["irn_ktc"] == pytest.approx(reference(ktc), rel=1e-6)
    assert result["irn_ota1"] == pytest.approx(reference({"s1": ota["s1"], "e1": ota["e1"]}), rel=1e-6)
    assert result["irn_ota2"] == pytest.approx(reference({"s2": ota["s2"], "e2": ota["e2"]}), rel=1e-6)
    assert result["irn"] == pytest.approx(reference({**ktc, **ota}), rel=1e-6)
    assert result["ota1_ratio"] == pytest.approx(FIRST[1], rel=1e-9)
    assert result["ota2_ratio"] == pytest.approx(SECOND[1], rel=1e-9)


@pytest.mark.parametrize("source", ["a_in", "a_1", "a_2", "a_q", "s1", "e1", "s2", "e2"])
def test_a_factor_of_two_in_any_term_is_seen(source):
    variances = {**ktc_variances(), **ota_variances(FIRST, SECOND)}
    result = estimate(KELVIN, UNIT, spectra(*FIRST), spectra(*SECOND))
    variances[source] *= 2
    assert abs(result["irn"] / reference(variances) - 1) > 100 * 1e-6


def test_ktc_part_follows_temperature_and_capacitance():
    base = estimate(KELVIN, UNIT, spectra(*FIRST), spectra(*SECOND))["irn_ktc"]
    assert estimate(2 * KELVIN, UNIT, spectra(*FIRST), spectra(*SECOND))["irn_ktc"] == pytest.approx(base * np.sqrt(2))
    assert estimate(KELVIN, 2 * UNIT, spectra(*FIRST), spectra(*SECOND))["irn_ktc"] == pytest.approx(base / np.sqrt(2))


@pytest.mark.parametrize("first, second", [(FIRST, SECOND), (SECOND, FIRST)])
def test_each_ota_part_follows_its_own_spectra(first, second):
    result = estimate(KELVIN, UNIT, spectra(*first), spectra(*second))
    ota = ota_variances(first, second)
    assert result["irn_ota1"] == pytest.approx(reference({"s1": ota["s1"], "e1": ota["e1"]}), rel=1e-6)
    assert result["irn_ota2"] == pytest.approx(reference({"s2": ota["s2"], "e2": ota["e2"]}), rel=1e-6)
    assert result["ota1_ratio"] == pytest.approx(first[1], rel=1e-9)


def test_output_smaller_than_the_branch_share_fails():
    with pytest.raises(MeasureError, match="parasitic"):
        estimate(KELVIN, UNIT, spectra(6e-17, 0.5, 9e-17), spectra(*SECOND))


# Operating point

def operating(moves, offsets=None):
    values = {}
    for network in noise.NETWORKS:
        for node in noise.NODES:
            start = 0.9 + (offsets or {}).get(f"{network}_{node}", 0.0)
            values[f"{network}_{node}_start"] = start
            values[f"{network}_{node}_end"] = start + moves.get(f"{network}_{node}", 0.0)
    return values


@pytest.mark.parametrize("moves", [{"ota1_p2_xp": 0.003, "ota2_p1m_yn": -0.007},
                                   {"ota1_p2_xp": -0.007, "ota2_p1m_yn": 0.003}])
def test_operating_error_is_the_largest_move_in_either_order(moves):
    assert operating_error_mv(operating(moves)) == pytest.approx(7.0)


@pytest.mark.parametrize("offsets", [{"ota1_p1m_yp": 0.02, "ota2_p2_xn": -0.04},
                                     {"ota1_p1m_yp": -0.04, "ota2_p2_xn": 0.02}])
def test_operating_offset_is_the_largest_distance_from_vcm_in_either_order(offsets):
    assert operating_offset_mv(operating({}, offsets), 0.9) == pytest.approx(40.0)


# Bench files

def write_spectrum(path, columns):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    lines = [" ".join(f"{name:>16}" for name in names)]
    lines += [" ".join(f"{value:16.8e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def write_run(folder, moves=None, offsets=None, poly=1.0):
    values = operating(moves or {}, offsets)
    (folder / "noise_operating.txt").write_text("".join(f"{name} = {value:.8e}\n" for name, value in values.items()))
    resistance = 11.5e3
    (folder / "noise_kit.txt").write_text(
        f"temp_c = {KELVIN - 273.15:.8e}\nvcm_v = 0.9\nunit_f = {UNIT:.8e}\npoly_ohm = {resistance:.8e}\n"
        f"poly_density = {poly * 4 * BOLTZMANN * KELVIN * resistance:.8e}\n")
    switch = 4 * BOLTZMANN * KELVIN * 50e3 / (1 + (2 * np.pi * FREQUENCY * 50e3 * 16 * UNIT) ** 2)
    for tap in ("swcap", "natcap"):
        write_spectrum(folder / f"noise_{tap}.txt", {"frequency": FREQUENCY, "total": switch})
    for name, given in (("ota1", FIRST), ("ota2", SECOND)):
        parts = spectra(*given)
        for tap, key in (("p2_x", "x"), ("p2_y", "y"), ("p1m_y", "sampled"), ("p2_q", "x")):
            frequency, density = parts[key]
            write_spectrum(folder / f"noise_{name}_{tap}.txt",
                           {"frequency": frequency, "amplifiers": density, "total": 1.2 * density})


def run(folder, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    noise.main(noise.measure)
    return {name: float(value) for name, value in
            (line.split(" = ") for line in capsys.readouterr().out.strip().splitlines())}


def test_bench_measurement_end_to_end(tmp_path, monkeypatch, capsys):
    write_run(tmp_path)
    printed = run(tmp_path, monkeypatch, capsys)
    expected = reference({**ktc_variances(), **ota_variances(FIRST, SECOND)})
    assert printed["irn_uvrms"] == pytest.approx(1e6 * expected, rel=1e-5)
    assert printed["ota1_charge_uvrms"] == pytest.approx(1e6 * np.sqrt(band_power(*white(FIRST[0]))), rel=1e-5)
    assert printed["ota2_frozen_uvrms"] == pytest.approx(1e6 * np.sqrt(ota_variances(FIRST, SECOND)["s2"]), rel=1e-5)
    assert printed["ota1_cp_ff"] == pytest.approx((FIRST[1] * CINT - CIN - C1) * UNIT * 1e15, rel=1e-5)
    assert printed["switch_ktc_ratio"] == pytest.approx(1.0, rel=2e-3)
    assert printed["poly_noise_ratio"] == pytest.approx(1.0, rel=1e-6)
    assert printed["op_error_mv"] == 0


@pytest.mark.parametrize("name", ["noise_operating.txt", "noise_kit.txt", "noise_swcap.txt",
                                  "noise_ota1_p2_x.txt", "noise_ota2_p1m_y.txt", "noise_ota2_p2_q.txt"])
def test_missing_file_exits(tmp_path, monkeypatch, name):
    write_run(tmp_path)
    (tmp_path / name).unlink()
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit) as stop:
        noise.main(noise.measure)
    assert stop.value.code == 1


@pytest.mark.parametrize("text, match", [
    ("frequency amplifiers\n1e3 1e-16\n1e4 oops\n", "not numbers"),
    ("frequency amplifiers\n1e3 1e-16\n1e4\n", "does not match"),
    ("frequency amplifiers\n1e3 1e-16\n1e4 nan\n", "finite"),
    ("frequency total\n1e3 1e-16\n1e4 1e-16\n", "lacks"),
    ("frequency amplifiers\n1e4 1e-16\n1e3 1e-16\n", "rise"),
    ("frequency amplifiers\n", "no data")])
def test_garbled_spectrum_fails(tmp_path, text, match):
    path = tmp_path / "noise_ota1_p2_x.txt"
    path.write_text(text)
    with pytest.raises(MeasureError, match=match):
        read(path, ["amplifiers"], scale="frequency")


def test_garbled_values_fail(tmp_path, monkeypatch):
    write_run(tmp_path)
    (tmp_path / "noise_kit.txt").write_text("temp_c = hot\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(MeasureError, match="not a number"):
        noise.measure()


def test_operating_point_that_moves_fails(tmp_path, monkeypatch):
    write_run(tmp_path, moves={"ota2_p2_yp": 0.012})
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(MeasureError, match="moves 12.0 mV"):
        noise.measure()


def test_operating_point_at_a_rail_fails(tmp_path, monkeypatch):
    write_run(tmp_path, offsets={"ota1_p2_yp": 0.765, "ota1_p2_yn": 0.765})
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(MeasureError, match="765 mV from vcm"):
        noise.measure()


def test_poly_resistor_off_4ktr_fails(tmp_path, monkeypatch):
    write_run(tmp_path, poly=0.5)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(MeasureError, match="4kTR"):
        noise.measure()


@pytest.mark.parametrize("line, match", [("Using KLU as Direct Linear Solver", "KLU"),
                                         ("Transient op started", "transient")])
def test_log_with_klu_or_a_transient_operating_point_fails(tmp_path, monkeypatch, line, match):
    write_run(tmp_path)
    (tmp_path / "run.log").write_text(f"Using SPARSE 1.3 as Direct Linear Solver\n{line}\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(MeasureError, match=match):
        noise.measure()
