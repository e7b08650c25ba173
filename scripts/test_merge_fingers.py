# ===========================================================================
# test_merge_fingers.py    merging extracted fingers into devices
# ===========================================================================

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).parent))

from merge_fingers import NetlistError, merge  # noqa: E402

NETLIST = """* extracted
.subckt pair a b g vss
X0 a g vss vss sky130_fd_pr__nfet_01v8 ad=0.5 pd=3 as=0.5 ps=3 w=2 l=0.5
X1 vss g a vss sky130_fd_pr__nfet_01v8 ad=0.25 pd=2 as=0.75 ps=4 w=2 l=0.5
X2 b g vss vss sky130_fd_pr__nfet_01v8 ad=0.5 pd=3 as=0.5 ps=3 w=3 l=0.5
X3 a g vss vss sky130_fd_pr__nfet_01v8 ad=0.5 pd=3 as=0.5 ps=3 w=2 l=1
C0 a b 1.5e-15
X4 a b sky130_fd_pr__cap_mim_m3_1 l=5 w=5
.ends pair
""".splitlines()


def devices(lines):
    return {line.split()[0]: line for line in lines if line.startswith("X")}


def parameters(line):
    return dict(word.split("=") for word in line.split()[6:])


def test_fingers_of_one_device_are_summed():
    merged = devices(merge(NETLIST))
    first = parameters(merged["X0"])
    assert float(first["w"]) == 4 and first["nf"] == "2"
    assert float(first["ad"]) == 0.75 and float(first["as"]) == 1.25
    assert float(first["pd"]) == 5 and float(first["ps"]) == 7
    assert "X1" not in merged


def test_other_nets_and_lengths_stay_apart():
    merged = devices(merge(NETLIST))
    assert parameters(merged["X2"])["w"] == "3" and "nf" not in parameters(merged["X2"])
    assert parameters(merged["X3"])["l"] == "1"
    assert merged["X4"].endswith("l=5 w=5")


def test_capacitors_are_kept():
    assert "C0 a b 1.5e-15" in merge(NETLIST)


def test_garbled_netlists_fail():
    with pytest.raises(NetlistError):
        merge(NETLIST[:-1])
    with pytest.raises(NetlistError):
        merge([".subckt x a", "X0 a a a a sky130_fd_pr__nfet_01v8 w=1", ".ends x"])
    with pytest.raises(NetlistError):
        merge([".subckt x a", "X0 a a a a sky130_fd_pr__nfet_01v8 w=1 l=1", "+ ad=1", ".ends x"])
