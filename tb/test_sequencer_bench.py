# ===========================================================================
# test_sequencer_bench.py    figures and failures of the sequencer bench
# ===========================================================================

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).parent))

from sequencer_bench import BenchError, figure, simulate  # noqa: E402

PRINTED = """release after supply start, low phase: gclk after 18.30 cycles, ready after 20.30 cycles
FAIL at 2300.000 ns: release in the high phase: ready after 21.80 cycles, not 19.5 to 20.5
sequencer.failures = 2
sequencer.unknown_outputs = 0
"""


def test_counts_are_read():
    assert figure(PRINTED, "sequencer.failures") == 2
    assert figure(PRINTED, "sequencer.unknown_outputs") == 0


def test_longer_name_is_not_taken():
    text = "sequencer.failures_total = 7\nsequencer.failures = 3\n"
    assert figure(text, "sequencer.failures") == 3


def test_missing_line_fails():
    with pytest.raises(BenchError, match="no line"):
        figure(PRINTED.replace("sequencer.failures = 2\n", ""), "sequencer.failures")


def test_line_cut_short_fails():
    with pytest.raises(BenchError, match="no line"):
        figure("sequencer.failures\n", "sequencer.failures")


@pytest.mark.parametrize("value", ["", "x", "-1", "1.5", "2 3", "nan"])
def test_garbled_count_fails(value):
    with pytest.raises(BenchError, match="not a count"):
        figure(f"sequencer.failures = {value}\n", "sequencer.failures")


def test_count_printed_twice_fails():
    with pytest.raises(BenchError, match="2 times"):
        figure("sequencer.failures = 0\nsequencer.failures = 4\n", "sequencer.failures")


def test_compile_error_fails(tmp_path):
    source = tmp_path / "broken.sv"
    source.write_text("module broken;\n  initial $display(\"sequencer.failures = 0\")\nendmodule\n")
    with pytest.raises(BenchError, match="iverilog failed"):
        simulate("broken", [source], [], tmp_path)


def test_error_in_the_run_fails(tmp_path):
    source = tmp_path / "stops.sv"
    source.write_text("module stops;\n  initial begin $error(\"lost\"); $display(\"sequencer.failures = 0\"); end\nendmodule\n")
    with pytest.raises(BenchError, match="lost"):
        simulate("stops", [source], [], tmp_path)


def test_missing_source_fails(tmp_path):
    with pytest.raises(BenchError, match="missing"):
        simulate("sequencer_tb", [tmp_path / "absent.sv"], [], tmp_path)
