"""Tests of the model sweeps."""

import csv
import shutil
from pathlib import Path

import pytest

from tonebit import model, sweeps

CASE = Path(__file__).parent / "cases" / "model_tt.txt"
POINTS = 2048


def place(folder, name="parameters.txt", **changes):
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / name
    if changes:
        model.write_parameters(model.Parameters(**(vars(model.read_parameters(CASE)) | changes)), path)
    else:
        shutil.copy(CASE, path)
    return path


def rows(path):
    with open(path, newline="") as handle:
        return list(csv.DictReader(handle))


def test_gain_sweep_marks_both_measured_points(tmp_path):
    on = place(tmp_path / "tt")
    off = place(tmp_path / "tt", "parameters_gmc_off.txt", int1_leak_per_s=1e6)
    sweeps.main(["gain", str(on), "--gmc-off", str(off), "--out", str(tmp_path / "out"), "--points", str(POINTS)])
    table = rows(tmp_path / "out" / "gain_tt.csv")
    assert [row["point"] for row in table] == ["swept"] * len(sweeps.GAINS_DB) + ["gmc on", "gmc off"]
    assert all(row["status"] == "ok" for row in table)
    assert float(table[-2]["int1_gain_db"]) == pytest.approx(47.0, abs=0.01)
    assert float(table[-1]["int1_leak_per_s"]) == 1e6

    # Expect the leak's DC error to fall as the gain rises
    errors = [float(row["dc_error_pct"]) for row in table[:len(sweeps.GAINS_DB)]]
    assert errors[0] > 3 > 0.3 > errors[-1]
    assert (tmp_path / "out" / "gain_tt.png").read_bytes()[:4] == b"\x89PNG"


def test_level_sweep_covers_every_level(tmp_path):
    path = place(tmp_path / "ss_cold")
    sweeps.main(["level", str(path), "--out", str(tmp_path), "--points", str(POINTS)])
    table = rows(tmp_path / "level_ss_cold.csv")
    assert [int(row["level_dbfs"]) for row in table] == list(range(-80, 1, 5))
    assert all(row["status"] == "ok" for row in table)
    assert (tmp_path / "level_ss_cold.png").is_file()


def test_missing_file_fails_and_is_recorded(tmp_path, capsys):
    present = place(tmp_path / "a" / "tt")
    absent = tmp_path / "b" / "ff_hot" / "parameters.txt"
    with pytest.raises(SystemExit) as exit:
        sweeps.main(["samples", str(present), str(absent), "--out", str(tmp_path / "out"), "--points", str(POINTS)])
    assert "1 unread files" in str(exit.value.code)
    assert "no such parameter file" in capsys.readouterr().err
    assert rows(tmp_path / "out" / "samples_unread.csv")[0]["file"] == str(absent)
    assert rows(tmp_path / "out" / "samples.csv")[0]["status"] == "ok"


def test_garbled_file_fails(tmp_path):
    path = place(tmp_path / "tt")
    path.write_text(path.read_text() + "int1_gain = 30 dB\n")
    with pytest.raises(SystemExit) as exit:
        sweeps.main(["level", str(path), "--out", str(tmp_path / "out"), "--points", str(POINTS)])
    assert exit.value.code != 0


def test_no_files_fail():
    with pytest.raises(SystemExit) as exit:
        sweeps.main(["samples"])
    assert "no parameter files" in str(exit.value.code)


def test_failed_point_is_recorded(tmp_path, monkeypatch):
    measure = model.measure_sine

    def fail_at_minus_40(parameters, seed, amplitude, points):
        if abs(amplitude - 0.01) < 1e-9:
            raise ValueError("planted failure")
        return measure(parameters, seed, amplitude=amplitude, points=points)

    monkeypatch.setattr(model, "measure_sine", fail_at_minus_40)
    path = place(tmp_path / "tt")
    with pytest.raises(SystemExit) as exit:
        sweeps.main(["level", str(path), "--out", str(tmp_path), "--points", str(POINTS)])
    assert "1 failed points" in str(exit.value.code)
    failed = [row for row in rows(tmp_path / "level_tt.csv") if row["status"] != "ok"]
    assert [row["level_dbfs"] for row in failed] == ["-40"]
    assert "planted failure" in failed[0]["status"]


def test_sample_folders_take_their_corner(tmp_path):
    assert sweeps.corner(tmp_path / "ss_cold" / "sample3" / "parameters.txt") == "ss_cold"
    assert sweeps.corner(tmp_path / "ff_hot" / "parameters.txt") == "ff_hot"


def test_unread_record_clears_on_a_clean_run(tmp_path):
    path = place(tmp_path / "tt")
    with pytest.raises(SystemExit):
        sweeps.main(["samples", str(path), str(tmp_path / "absent.txt"), "--out", str(tmp_path), "--points", str(POINTS)])
    assert (tmp_path / "samples_unread.csv").is_file()
    sweeps.main(["samples", str(path), "--out", str(tmp_path), "--points", str(POINTS)])
    assert not (tmp_path / "samples_unread.csv").exists()


def test_best_ratio_takes_the_best_worst_corner_in_either_order():
    table = [
        {"corner": "tt", "ratio": 0.019, "sndr_db": 70.0}, {"corner": "ss_cold", "ratio": 0.019, "sndr_db": 66.0},
        {"corner": "tt", "ratio": 0.027, "sndr_db": 68.0}, {"corner": "ss_cold", "ratio": 0.027, "sndr_db": 67.0},
    ]
    assert sweeps.best_ratio(table) == (0.027, 67.0)
    assert sweeps.best_ratio(table[::-1]) == (0.027, 67.0)


def test_best_ratio_skips_a_ratio_missing_at_a_corner():
    table = [
        {"corner": "tt", "ratio": 0.019, "sndr_db": 70.0}, {"corner": "ss_cold", "ratio": 0.019, "sndr_db": 66.0},
        {"corner": "tt", "ratio": 0.027, "sndr_db": 69.0},
    ]
    assert sweeps.best_ratio(table) == (0.019, 66.0)
    with pytest.raises(ValueError):
        sweeps.best_ratio([])


def test_resonator_sweep_raises_the_synthetic_set(tmp_path):
    path = place(tmp_path / "tt")
    sweeps.main(["resonator", str(path), "--out", str(tmp_path / "out"), "--points", "8192"])
    table = rows(tmp_path / "out" / "resonator.csv")
    assert len(table) == 2 * len(sweeps.RATIOS)
    assert all(row["status"] == "ok" for row in table)
    measured = {float(row["ratio"]): float(row["sndr_db"]) for row in table if row["edges"] == "measured"}
    assert measured[0.023] > measured[0.0] + 1
    zero = [float(row["zero_hz"]) for row in table if row["edges"] == "measured" and row["ratio"] == "0.023"]
    assert zero == [pytest.approx(157.8e3, rel=1e-3)]


def test_resonator_sweep_fails_on_a_garbled_file(tmp_path):
    path = tmp_path / "tt" / "parameters.txt"
    path.parent.mkdir()
    path.write_text("clock_s = fast\n")
    with pytest.raises(SystemExit, match="unread"):
        sweeps.main(["resonator", str(path), "--out", str(tmp_path / "out")])
