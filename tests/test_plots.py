import pytest

from lovage import plots


def test_figures_reads_name_value_lines(tmp_path):
    log = tmp_path / "post.log"
    log.write_text("snm_mv = 499.1\n# snm_mv: schematic\nwords_ok = 64\n")
    assert plots.figures(log) == {"snm_mv": 499.1, "words_ok": 64.0}


def test_figures_refuses_a_garbled_value(tmp_path):
    log = tmp_path / "post.log"
    log.write_text("t_access_ns = 2.7x\n")
    with pytest.raises(plots.PlotError):
        plots.figures(log)


def test_missing_figure_and_file_fail(tmp_path):
    log = tmp_path / "post.log"
    log.write_text("split_min_mv = 145\n")
    with pytest.raises(plots.PlotError):
        plots.needed(plots.figures(log), "t_access_ns", log)
    with pytest.raises(plots.PlotError):
        plots.figures(tmp_path / "absent.log")


def test_butterfly_needs_both_columns(tmp_path):
    sweep = tmp_path / "butterfly_q.txt"
    sweep.write_text(" v-sweep v(xcell.q)\n 0.0 0.0\n 0.1 0.1\n")
    with pytest.raises(plots.PlotError):
        plots.columns(sweep)
