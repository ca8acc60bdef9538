import pytest

from barley.budget import RecordError, tally


def write(folder, bench, corner, text):
    path = folder / "spec" / bench / corner
    path.mkdir(parents=True)
    (path / "command.log").write_text(text)


def test_counts_add_up_over_corners_and_samples(tmp_path):
    write(tmp_path, "dc", "tt", "max_error_lsb = 0.0\nconversions = 12\nframes = 15\n")
    write(tmp_path, "dc", "ss_cold", "conversions = 12\nframes = 15\n")
    write(tmp_path, "trim", "tt_sample_1", "best_error_pct = 0.1\nframes = 24\n")
    write(tmp_path, "noise", "tt", "input_uv = 102\n")
    totals = tally([tmp_path])
    assert totals["dc"] == {"runs": 2, "conversions": 24, "frames": 30}
    assert totals["trim"] == {"runs": 1, "conversions": 0, "frames": 24}
    assert "noise" not in totals


def test_a_bench_that_states_no_count_fails(tmp_path):
    write(tmp_path, "sine", "tt", "sndr_db = 62.0\n")
    with pytest.raises(RecordError):
        tally([tmp_path])


def test_a_folder_without_a_run_fails(tmp_path):
    with pytest.raises(RecordError):
        tally([tmp_path / "missing"])
