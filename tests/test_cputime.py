"""Tests of the simulation time report."""

import pytest

from tonebit import cputime
from tonebit.records import RecordError


def write_log(folder, name, text):
    path = folder / name / "run.log"
    path.parent.mkdir(parents=True)
    path.write_text(text)
    return path


def test_one_analysis(tmp_path):
    path = write_log(tmp_path, "a", "No. of Data Rows : 10\nTotal analysis time (seconds) = 12.5\nMatrix load time = 9\n")
    assert cputime.analysis_seconds(path) == pytest.approx(12.5)


def test_last_total_counts(tmp_path):
    text = "Total analysis time (seconds) = 1.25\nother\nTotal analysis time (seconds) = 2.5\n"
    assert cputime.analysis_seconds(write_log(tmp_path, "a", text)) == pytest.approx(2.5)


def test_no_time_is_reported_as_none(tmp_path):
    assert cputime.analysis_seconds(write_log(tmp_path, "a", "Note: no accounting\n")) is None


def test_garbled_time_fails(tmp_path):
    with pytest.raises(RecordError):
        cputime.analysis_seconds(write_log(tmp_path, "a", "Total analysis time (seconds) = 1.2.3\n"))


def test_missing_log_fails(tmp_path):
    with pytest.raises(RecordError):
        cputime.analysis_seconds(tmp_path / "none" / "run.log")


def test_empty_folder_fails(tmp_path):
    with pytest.raises(RecordError):
        cputime.run_logs(tmp_path)


def test_report_sums_and_counts(tmp_path, capsys):
    write_log(tmp_path, "b", "Total analysis time (seconds) = 30\n")
    write_log(tmp_path, "a", "Total analysis time (seconds) = 10\n")
    write_log(tmp_path, "c", "crashed\n")
    cputime.main([str(tmp_path)])
    out = capsys.readouterr().out
    assert "analysis_time_s = 40.0" in out
    assert "runs = 3" in out
    assert "runs_without_time = 1" in out
    assert out.index("a:") < out.index("b:")


def test_block_runs_count(tmp_path, capsys):
    write_log(tmp_path, "a", "Total analysis time (seconds) = 10\n")
    blocks = tmp_path / "model" / "blocks"
    blocks.mkdir(parents=True)
    (blocks / "block_filter.log").write_text("Total analysis time (seconds) = 1.5\n")
    (blocks / "block_edges.log").write_text("Total analysis time (seconds) = 20\n")
    cputime.main([str(tmp_path)])
    out = capsys.readouterr().out
    assert "analysis_time_s = 31.5" in out
    assert "runs = 3" in out
    assert "model/blocks/block_edges: 20.0 s" in out


def test_stability_balance_runs_count(tmp_path, capsys):
    folder = tmp_path / "spec" / "stability" / "tt"
    folder.mkdir(parents=True)
    (folder / "stability.log").write_text("Total analysis time (seconds) = 4.5\n")
    (folder / "stability_balance.log").write_text("Total analysis time (seconds) = 0.75\n")
    cputime.main([str(tmp_path)])
    out = capsys.readouterr().out
    assert "analysis_time_s = 5.2" in out
    assert "runs = 2" in out
    assert "spec/stability/tt/stability_balance: 0.8 s" in out
