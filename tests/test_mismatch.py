import pytest

from lovage import mismatch


def sample(root, bench, where, number, text, log="command.log"):
    folder = root / "spec" / bench / f"{where}_sample_{number}"
    folder.mkdir(parents=True)
    (folder / log).write_text(text)


def trim_text(trimmed, pretrim, low, high):
    return (f"code = 8\noffset_trimmed_mv = {trimmed}\noffset_pretrim_mv = {pretrim}\n"
            f"range_low_mv = {low}\nrange_high_mv = {high}\nresidue_magnitude_steps = {trimmed / 4}\n")


def test_cell_statistics_and_worst(tmp_path):
    for number, value in enumerate((400.0, 410.0, 420.0), 1):
        sample(tmp_path, "snm_half", "tt_vdd_1.62", number, f"snm_mv = {value}\n", log="post.log")
    (row,) = mismatch.rows(mismatch.collect(tmp_path))
    assert row["worst"] == 400.0
    assert row["mean"] == pytest.approx(410.0)
    assert row["sigma"] == pytest.approx(10.0)
    assert row["mean_minus_3sigma"] == pytest.approx(380.0)
    assert row["failed"] == 0


def test_trim_range_and_failed_sample(tmp_path):
    sample(tmp_path, "trim", "tt", 1, trim_text(1.0, 5.0, -20.0, 30.0))
    sample(tmp_path, "trim", "tt", 2, trim_text(3.0, 40.0, 2.0, 52.0))
    sample(tmp_path, "trim", "tt", 3, "lovage.trim: ngspice failed\n")
    (row,) = mismatch.rows(mismatch.collect(tmp_path))
    assert row["samples"] == 3
    assert row["failed"] == 1
    assert row["worst"] == 3.0
    assert row["beyond_range"] == 1
    assert "beyond the trim range 1 of 2" in mismatch.report([row])[0]
    assert row["residue_worst"] == 0.75
    assert row["residue_over_bound"] == 0


def test_failed_sample_fails_the_record(tmp_path, capsys):
    sample(tmp_path, "wtp", "fs", 1, "wtp_mv = 700\n", log="post.log")
    sample(tmp_path, "wtp", "fs", 2, "", log="post.log")
    assert mismatch.main(["mismatch", str(tmp_path)]) == 1


def test_empty_folder_fails(tmp_path):
    with pytest.raises(mismatch.RecordError):
        mismatch.collect(tmp_path)
