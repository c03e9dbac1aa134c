"""Tests of the datasheet curves."""

import pytest

from tonebit import plots


def test_wake_plot_writes_a_picture(tmp_path):
    record = tmp_path / "wake_out.txt"
    record.write_text("".join(f"{t * 1e-8:.4e} 0.06 {t * 1e-8:.4e} 0.9 {t * 1e-8:.4e} 0.9\n" for t in range(300)))
    release = tmp_path / "release.txt"
    release.write_text("1e-7\n")
    plots.main(["wake", str(record), str(release), "--out", str(tmp_path / "wake.png"), "--title", "wake"])
    assert (tmp_path / "wake.png").stat().st_size > 1000


def test_wake_plot_rejects_a_garbled_record(tmp_path):
    record = tmp_path / "wake_out.txt"
    record.write_text("0 1 2\n1 2 x\n")
    release = tmp_path / "release.txt"
    release.write_text("0\n")
    with pytest.raises(SystemExit):
        plots.main(["wake", str(record), str(release), "--out", str(tmp_path / "w.png"), "--title", "wake"])


def test_boost_plot_needs_boost_values(tmp_path):
    table = tmp_path / "tt.csv"
    table.write_text("row,where,value,unit,netlist\nnet_conductance,tt sample 1,50,nS,schematic\n")
    with pytest.raises(SystemExit):
        plots.main(["boost", str(table), "--out", str(tmp_path / "b.png"), "--title", "boost"])
    table.write_text("row,where,value,unit,netlist\ngain_boost,tt sample 1,15.2,dB,schematic\ngain_boost,tt sample 2,14.1,dB,schematic\n")
    plots.main(["boost", str(table), "--out", str(tmp_path / "b.png"), "--title", "boost"])
    assert (tmp_path / "b.png").is_file()
    with pytest.raises(SystemExit):
        plots.main(["boost", str(tmp_path / "none.csv"), "--out", str(tmp_path / "b.png"), "--title", "boost"])
