"""Tests of the mismatch tail report."""

import pytest

from tonebit import tails
from tonebit.records import RecordError

HEADER = "row,where,value,unit,netlist\n"


def write(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(text)
    return path


def test_values_by_row_and_corner(tmp_path):
    text = HEADER + "gain_boost,tt sample 1,16.5,dB,x\ngain_boost,ss_cold sample 2,11.0,dB,x\ngain_boost,tt sample 3,-2.0,dB,x\n"
    values = tails.read_values(write(tmp_path, text))
    assert values[("gain_boost", "tt", "dB")] == [(16.5, 1), (-2.0, 3)]
    assert values[("gain_boost", "ss_cold", "dB")] == [(11.0, 2)]


def test_corner_rows_without_sample_are_left_out(tmp_path):
    text = HEADER + "wake,ss_cold,2.1,us,x\nnet_conductance,tt sample 1,40,nS,x\n"
    assert list(tails.read_values(write(tmp_path, text))) == [("net_conductance", "tt", "nS")]


@pytest.mark.parametrize("samples", [[(3.0, 1), (-1.0, 2), (2.0, 3)], [(2.0, 3), (-1.0, 2), (3.0, 1)]])
def test_tails_in_either_order(samples):
    lowest, highest = tails.tails(samples, 2)
    assert lowest == [(-1.0, 2), (2.0, 3)]
    assert highest == [(3.0, 1), (2.0, 3)]


def test_missing_file_fails(tmp_path):
    with pytest.raises(RecordError):
        tails.read_values(tmp_path / "none.csv")


def test_garbled_value_fails(tmp_path):
    with pytest.raises(RecordError):
        tails.read_values(write(tmp_path, HEADER + "gain_boost,tt sample 1,1.2.3,dB,x\n"))


def test_wrong_header_fails(tmp_path):
    with pytest.raises(RecordError):
        tails.read_values(write(tmp_path, "a,b,c\n1,2,3\n"))


def test_no_samples_fails(tmp_path):
    with pytest.raises(RecordError):
        tails.read_values(write(tmp_path, HEADER))
