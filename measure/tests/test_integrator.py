# ===========================================================================
# test_integrator.py    settling and share arithmetic of the integrator bench
# ===========================================================================

import numpy as np
import pytest

from measure import integrator
from measure.integrator import PARASITIC_UNITS, UNITS, p1_errors, p2_error, share, worst_magnitude
from measure.waveform import MeasureError

BRANCH = 25


def summing_node(output, step, settling, static):
    """Summing-node difference that leaves the given settling error and static error per volt."""
    scale = UNITS["cint"] / (BRANCH + PARASITIC_UNITS)
    return scale * (static * np.asarray(output) + settling * np.asarray(step))


def test_p2_error_separates_settling_from_gain():
    output = np.array([0.07, 0.13, 0.19, 0.25, 0.29, 0.33, 0.35, 0.37])
    step = np.diff(np.r_[0, output])
    dynamic = summing_node(output, step, settling=1e-3, static=4e-4)
    settling, static = p2_error(dynamic, np.zeros_like(dynamic), output, step, BRANCH)
    assert settling == pytest.approx(1e-3, rel=1e-6)
    assert static == pytest.approx(4e-4, rel=1e-6)


def test_p2_error_sees_twice_the_settling():
    output = np.array([0.07, 0.13, 0.19, 0.25, 0.29])
    step = np.diff(np.r_[0, output])
    once = p2_error(summing_node(output, step, 1e-3, 0), np.zeros(5), output, step, BRANCH)[0]
    twice = p2_error(summing_node(output, step, 2e-3, 0), np.zeros(5), output, step, BRANCH)[0]
    assert twice == pytest.approx(2 * once, rel=1e-9)


def test_p2_error_has_the_sign_of_the_missing_charge():
    output = np.array([0.07, 0.13, 0.19, 0.25, 0.29])
    step = np.diff(np.r_[0, output])
    dynamic = summing_node(output, step, 1e-3, 0)
    # the static value read in p1 above the dynamic one reverses the sign
    assert p2_error(np.zeros(5), dynamic, output, step, BRANCH)[0] == pytest.approx(-1e-3, rel=1e-6)


def test_p2_error_needs_independent_cycles():
    output = np.array([0.1, 0.2, 0.3, 0.4])
    with pytest.raises(MeasureError):
        p2_error(np.zeros(4), np.zeros(4), output, 2 * output, BRANCH)


def test_p1_errors_against_the_sampled_output():
    sampled = np.array([0.0, 0.1, 0.2, -0.3])
    held = sampled * (1 - 1e-3)
    assert np.allclose(p1_errors(held, sampled), -1e-3)


def test_p1_errors_without_signal_fail():
    with pytest.raises(MeasureError):
        p1_errors(np.zeros(3), np.zeros(3))


def test_worst_magnitude_in_both_orders():
    assert worst_magnitude([0.2, -0.5], [0.1]) == pytest.approx(0.5)
    assert worst_magnitude([0.1], [-0.5, 0.2]) == pytest.approx(0.5)


def test_share_of_known_charges():
    taken = np.array([2.0, 1.8, 1.6, 1.3])
    assert share(0.6 * taken, taken) == pytest.approx(0.6)
    assert share(0.3 * taken, taken) == pytest.approx(0.3)
    assert share(-0.6 * taken, taken) == pytest.approx(-0.6)


def test_share_takes_the_worse_integrator_in_both_orders():
    taken = np.array([2.0, 1.8, 1.6, 1.3])
    values = {"p2_1": (1e-4, 0.0), "p2_2": (2e-4, 0.0), "p1_2": np.zeros(1), "p1_q": np.zeros(1)}
    first = {**values, "assist1": 0.6 * taken, "taken1": taken, "assist2": 0.4 * taken, "taken2": taken}
    second = {**values, "assist1": 0.4 * taken, "taken1": taken, "assist2": 0.6 * taken, "taken2": taken}
    assert integrator.figures({"a": first})["share_pct"] == pytest.approx(40)
    assert integrator.figures({"a": second})["share_pct"] == pytest.approx(40)


def test_missing_waveform_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit) as stop:
        integrator.main(integrator.measure)
    assert stop.value.code == 1
