# ===========================================================================
# test_stability.py    phase margins and operating-point check
# ===========================================================================

import numpy as np
import pytest

from measure import stability
from measure.stability import LOOPS, NETWORKS, loop_gain, margin, operating_error_mv, worst
from measure.waveform import MeasureError

# the bench's sweep, 100 Hz to 10 GHz at 30 points a decade
FREQUENCY = np.logspace(2, 10, 241)


def two_pole(frequency, gain, first, second):
    return gain / ((1 + 1j * frequency / first) * (1 + 1j * frequency / second))


def write_loop(path, name, gain, frequency=FREQUENCY):
    rows = [f"{value:.9e} {real:.9e} {imag:.9e}" for value, real, imag in zip(frequency, gain.real, gain.imag)]
    path.write_text(f"frequency {name}_re {name}_im\n" + "\n".join(rows) + "\n")


def write_settle(path, columns, steps=20):
    names = ["time"] + [f"v(node{index})" for index in range(len(columns))]
    time = np.linspace(0, 200e-9, steps)
    data = [time] + [np.linspace(start, end, steps) for start, end in columns]
    rows = [" ".join(f"{value:.9e}" for value in row) for row in np.column_stack(data)]
    path.write_text(" ".join(names) + "\n" + "\n".join(rows) + "\n")


# Margins of loops with known answers

def test_two_pole_loop_crossing_at_its_second_pole():
    # |T| = 1 at 1 MHz, so PM = 180 - atan(1000) - 45 = 45.057 deg
    gain = np.sqrt(2) * np.sqrt(1 + 1000 ** 2)
    pm, crossing = margin(FREQUENCY, two_pole(FREQUENCY, gain, 1e3, 1e6))
    assert pm == pytest.approx(45.057, abs=0.05)
    assert crossing == pytest.approx(1e6, rel=2e-3)


def test_three_coincident_poles_give_a_negative_margin():
    # (1 + x^2)^1.5 = 100 at x = 4.5326, phase -3 atan(x) = -232.7 deg
    loop = 100 / (1 + 1j * FREQUENCY / 1e6) ** 3
    pm, crossing = margin(FREQUENCY, loop)
    assert pm == pytest.approx(-52.7, abs=0.2)
    assert crossing == pytest.approx(4.5326e6, rel=5e-3)


def test_phase_already_past_minus_180_at_the_first_point():
    # three poles at 1 Hz, two zeros at 1 kHz: -258.6 deg at 100 Hz, PM 89.9 deg at 1 MHz
    loop = 1e12 * (1 + 1j * FREQUENCY / 1e3) ** 2 / (1 + 1j * FREQUENCY) ** 3
    pm, crossing = margin(FREQUENCY, loop)
    assert pm == pytest.approx(89.885, abs=0.05)
    assert crossing == pytest.approx(1e6, rel=2e-3)


def test_loop_below_unity_has_no_margin():
    assert margin(FREQUENCY, two_pole(FREQUENCY, 0.7, 1e6, 1e9)) is None


def test_loop_above_unity_at_the_end_fails():
    with pytest.raises(MeasureError, match="end of the sweep"):
        margin(FREQUENCY, two_pole(FREQUENCY, 1e6, 1e8, 1e12))


# Worst loop

def test_worst_margin_in_either_order():
    assert worst({"a": (50.0, 1e6), "b": (70.0, 2e6)}) == (50.0, "a")
    assert worst({"a": (70.0, 1e6), "b": (50.0, 2e6)}) == (50.0, "b")


def test_worst_skips_loops_without_crossing():
    assert worst({"a": None, "b": (62.0, 2e6), "c": (61.0, 3e6)}) == (61.0, "c")
    with pytest.raises(MeasureError, match="unity"):
        worst({"a": None, "b": None})


# Operating point against the transient

def test_settled_operating_point_has_no_error(tmp_path):
    write_settle(tmp_path / "settle.txt", [(0.9, 0.9), (0.88, 0.88)])
    assert operating_error_mv(tmp_path / "settle.txt") == pytest.approx(0, abs=1e-6)


def test_largest_drift_in_either_order(tmp_path):
    write_settle(tmp_path / "settle.txt", [(0.9, 0.925), (0.9, 0.905)])
    assert operating_error_mv(tmp_path / "settle.txt") == pytest.approx(25, abs=1e-6)
    write_settle(tmp_path / "settle.txt", [(0.9, 0.905), (0.9, 0.925)])
    assert operating_error_mv(tmp_path / "settle.txt") == pytest.approx(25, abs=1e-6)


def test_saturated_operating_point_is_caught(tmp_path):
    # an OTA output left at 0.19 V that returns to 0.9 V once the transient runs
    write_settle(tmp_path / "settle.txt", [(0.19, 0.9), (0.9, 0.9)])
    assert operating_error_mv(tmp_path / "settle.txt") == pytest.approx(710, abs=1e-6)


# Missing and garbled files

def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="missing"):
        loop_gain(tmp_path / "p1pcmain1.txt", "main1")


def test_missing_loop_fails(tmp_path):
    write_loop(tmp_path / "p1pcmain1.txt", "main2", two_pole(FREQUENCY, 1e4, 1e4, 1e8))
    with pytest.raises(MeasureError, match="main1"):
        loop_gain(tmp_path / "p1pcmain1.txt", "main1")


def test_garbled_number_fails(tmp_path):
    write_loop(tmp_path / "p1pcmain1.txt", "main1", two_pole(FREQUENCY, 1e4, 1e4, 1e8))
    text = (tmp_path / "p1pcmain1.txt").read_text().splitlines()
    text[5] = text[5].replace("e", "x", 1)
    (tmp_path / "p1pcmain1.txt").write_text("\n".join(text))
    with pytest.raises(MeasureError, match="not numbers"):
        loop_gain(tmp_path / "p1pcmain1.txt", "main1")


def test_short_row_fails(tmp_path):
    write_settle(tmp_path / "p1pcsettle.txt", [(0.9, 0.9)])
    text = (tmp_path / "p1pcsettle.txt").read_text().splitlines()
    text[3] = text[3].split()[0]
    (tmp_path / "p1pcsettle.txt").write_text("\n".join(text))
    with pytest.raises(MeasureError, match="columns"):
        operating_error_mv(tmp_path / "p1pcsettle.txt")


def test_wrong_scale_fails(tmp_path):
    write_settle(tmp_path / "p1pcmain1.txt", [(0.9, 0.9)])
    with pytest.raises(MeasureError, match="not frequency"):
        loop_gain(tmp_path / "p1pcmain1.txt", "main1")


# Whole bench folder

def bench_folder(folder, special=None, drift=(0.9, 0.9)):
    """Every loop fast (84.3 deg at 100 MHz), main loops below unity in reset, one loop replaced."""
    fast = two_pole(FREQUENCY, 1e4, 1e4, 1e9)
    for names, networks in LOOPS.values():
        for name in names:
            for network in networks:
                gain = two_pole(FREQUENCY, 0.7, 1e6, 1e9) if (network, name[:4]) == ("reset", "main") else fast
                write_loop(folder / f"{network}{name}.txt", name, gain)
    if special:
        network, name, gain = special
        write_loop(folder / f"{network}{name}.txt", name, gain)
    for network in NETWORKS:
        write_settle(folder / f"{network}settle.txt", [(0.9, 0.9), (0.88, 0.88)])
    write_settle(folder / "p2settle.txt", [drift, (0.88, 0.88)])


def test_bench_folder(tmp_path, capsys):
    good = two_pole(FREQUENCY, np.sqrt(2) * np.sqrt(1 + 1000 ** 2), 1e3, 1e6)
    bench_folder(tmp_path, ("p2a", "main2", good), drift=(0.9, 0.9031))
    figures = stability.measure(tmp_path)
    assert figures["main_pm_deg"] == pytest.approx(45.057, abs=0.05)
    assert figures["cm_pm_deg"] == pytest.approx(84.3, abs=0.1)
    assert figures["aux_pm_deg"] == pytest.approx(84.3, abs=0.1)
    assert figures["op_error_mv"] == pytest.approx(3.1, abs=1e-6)
    printed = capsys.readouterr().out
    assert "worst main loop: main2 p2a" in printed
    assert "network reset" in printed and "cm open" in printed and "main below unity gain" in printed


def test_bench_folder_without_a_file_fails(tmp_path):
    bench_folder(tmp_path)
    (tmp_path / "p1mfollower2n.txt").unlink()
    with pytest.raises(MeasureError, match="p1mfollower2n"):
        stability.measure(tmp_path)
