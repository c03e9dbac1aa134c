"""Tests of the electrical characteristics table."""

import pytest

from tonebit import datasheet
from tonebit.records import RecordError


def write_values(folder, extra=""):
    lines = ["row,where,value,unit,netlist"]
    for row, _, _ in datasheet.ROWS:
        lines += [f"{row},tt,2,dB,schematic", f"{row},ss_cold,1,dB,schematic", f"{row},ff_hot,3,dB,schematic"]
    path = folder / "values.csv"
    path.write_text("\n".join(lines) + "\n" + extra)
    return path


def test_table_takes_the_extremes_and_typical(tmp_path):
    text = datasheet.table(datasheet.read_values(write_values(tmp_path)))
    assert "| SNDR at -6 dBFS in 250 kHz | 1 | 2 | 3 | dB |" in text


def test_table_extremes_in_either_order(tmp_path):
    path = tmp_path / "values.csv"
    lines = ["row,where,value,unit,netlist"]
    for row, _, _ in datasheet.ROWS:
        lines += [f"{row},ff_hot,-5,nS,schematic", f"{row},tt sample 1,7,nS,schematic", f"{row},tt sample 2,4,nS,schematic"]
    path.write_text("\n".join(lines) + "\n")
    text = datasheet.table(datasheet.read_values(path))
    assert "| gain boost of integrator1 by its transconductor, 10 samples | -5 | 7 | 7 | nS |" in text


def test_missing_row_or_garbled_value_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\nsndr,tt,65,dB,schematic\n")
    with pytest.raises(RecordError):
        datasheet.table(datasheet.read_values(path))
    with pytest.raises(RecordError):
        datasheet.read_values(write_values(tmp_path, "power,tt,x,mW,schematic\n"))
    with pytest.raises(RecordError):
        datasheet.read_values(tmp_path / "none.csv")
