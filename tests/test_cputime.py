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
    assert "model/blocks/block_edges: 20.0 s analysis" in out


def test_process_cpu_is_read(tmp_path):
    text = "Total analysis time (seconds) = 30\nprocess CPU time (seconds) 12.25\n"
    path = write_log(tmp_path, "a", text)
    assert cputime.process_seconds(path) == pytest.approx(12.25)
    assert cputime.analysis_seconds(path) == pytest.approx(30)


def test_garbled_process_cpu_fails(tmp_path):
    with pytest.raises(RecordError):
        cputime.process_seconds(write_log(tmp_path, "a", "process CPU time (seconds) 1.2.3\n"))


def test_bench_totals_in_both_orders(tmp_path, capsys):
    write_log(tmp_path, "tonebit/spec/sine/tt", "process CPU time (seconds) 120\n")
    write_log(tmp_path, "tonebit/spec/sine/ss_cold", "process CPU time (seconds) 600\n")
    write_log(tmp_path, "tonebit/spec/wake/tt", "process CPU time (seconds) 60\n")
    write_log(tmp_path, "tonebit/spec/wake/ss_cold", "process CPU time (seconds) 30\n")
    blocks = tmp_path / "tonebit" / "spec" / "wake" / "tt" / "blocks"
    blocks.mkdir(parents=True)
    (blocks / "block_edges.log").write_text("process CPU time (seconds) 90\n")
    cputime.main([str(tmp_path)])
    out = capsys.readouterr().out
    assert "tonebit/sine: 2 runs, 12.0 CPU-min, largest run 10.0 CPU-min" in out
    assert "tonebit/wake: 3 runs, 3.0 CPU-min, largest run 1.5 CPU-min" in out
    assert out.index("tonebit/sine:") < out.index("tonebit/wake:")
    assert "process_cpu_s = 900.0" in out
    assert "runs_without_time = 5" in out


def test_fault_runs_form_one_bench(tmp_path, capsys):
    write_log(tmp_path, "tonebit/faults/startup_removed/run/spec/startup/tt", "process CPU time (seconds) 6\n")
    write_log(tmp_path, "tonebit/faults/startup_removed/run/spec/startup/ff_hot", "crashed\n")
    cputime.main([str(tmp_path)])
    out = capsys.readouterr().out
    assert "tonebit/faults/startup_removed: 2 runs, 0.1 CPU-min" in out
    assert "runs_without_cpu = 1" in out


def test_bench_of_a_single_configuration(tmp_path, capsys):
    write_log(tmp_path, "spec/power/tt", "process CPU time (seconds) 90\n")
    cputime.main([str(tmp_path)])
    assert "power: 1 runs, 1.5 CPU-min" in capsys.readouterr().out



def test_stability_balance_runs_count(tmp_path, capsys):
    folder = tmp_path / "spec" / "stability" / "tt"
    folder.mkdir(parents=True)
    (folder / "stability.log").write_text("Total analysis time (seconds) = 4.5\n")
    (folder / "stability_balance.log").write_text("Total analysis time (seconds) = 0.75\n")
    cputime.main([str(tmp_path)])
    out = capsys.readouterr().out
    assert "analysis_time_s = 5.2" in out
    assert "runs = 2" in out
    assert "spec/stability/tt/stability_balance: 0.8 s analysis" in out


def test_process_cpu_after_progress_output(tmp_path):
    text = " Reference value :  1.58489e+01 Reference value :  6.30957e+06process CPU time (seconds) 6.31\n"
    assert cputime.process_seconds(write_log(tmp_path, "a", text)) == pytest.approx(6.31)
