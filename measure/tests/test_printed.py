# ===========================================================================
# test_printed.py    figures read back from a run's log
# ===========================================================================

import pytest

from measure.waveform import MeasureError, printed_figures


def test_figures_read_in_any_order(tmp_path):
    log = tmp_path / "post.log"
    log.write_text("out_mvppd = 801.5\nnote: ignored\nhd3_dbc = -73.69\n")
    assert printed_figures(log, ("hd3_dbc", "out_mvppd")) == {"hd3_dbc": -73.69, "out_mvppd": 801.5}


@pytest.mark.parametrize("text", ["hd3_dbc = -73.69\n", "hd3_dbc = -73.69\nout_mvppd = nan-ish\n",
                                  "hd3_dbc = -73.69\nhd3_dbc = -70\nout_mvppd = 800\n"])
def test_missing_garbled_or_repeated_figure_fails(tmp_path, text):
    log = tmp_path / "post.log"
    log.write_text(text)
    with pytest.raises(MeasureError):
        printed_figures(log, ("hd3_dbc", "out_mvppd"))


def test_missing_log_fails(tmp_path):
    with pytest.raises(MeasureError):
        printed_figures(tmp_path / "post.log", ("hd3_dbc",))
