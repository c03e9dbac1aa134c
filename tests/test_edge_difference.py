"""Tests of the model's DAC edge difference."""

import dataclasses
from pathlib import Path

import pytest

from tonebit import model

CASES = Path(__file__).parent / "cases"


def typical(**changes):
    return dataclasses.replace(model.read_parameters(CASES / "model_tt.txt"), **changes)


def printed(text):
    return dict(line.split(" = ") for line in text.splitlines() if " = " in line and not line.startswith("#"))


@pytest.mark.parametrize("rise, fall", [(2.00e-9, 2.03e-9), (2.03e-9, 2.00e-9)])
def test_difference_of_unequal_edges_in_both_orders(rise, fall):
    difference = model.edge_difference_ps(typical(dac_rise_s=rise, dac_fall_s=fall))
    print(f"rise {rise * 1e9:.2f} ns, fall {fall * 1e9:.2f} ns: {difference:.3f} ps")
    assert difference == pytest.approx(30.0, abs=0.01)


def test_equal_edges_give_zero():
    assert model.edge_difference_ps(typical(dac_rise_s=2.5e-9, dac_fall_s=2.5e-9)) == 0.0


def test_command_prints_the_difference(tmp_path, capsys):
    path = tmp_path / "parameters.txt"
    model.write_parameters(typical(dac_rise_s=3.137e-9, dac_fall_s=3.2045e-9), path)
    model.main([str(path), "--levels", "0"])
    values = printed(capsys.readouterr().out)
    print(f"printed dac_edge_difference_ps = {values['dac_edge_difference_ps']}")
    assert float(values["dac_edge_difference_ps"]) == pytest.approx(67.5, abs=0.01)


def test_command_without_a_falling_edge_fails(tmp_path, capsys):
    path = tmp_path / "parameters.txt"
    model.write_parameters(typical(), path)
    lines = [line for line in path.read_text().splitlines() if not line.startswith("dac_fall_s")]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(SystemExit) as exit:
        model.main([str(path), "--levels", "0"])
    assert "missing parameter dac_fall_s" in str(exit.value.code)
    assert "dac_edge_difference_ps" not in capsys.readouterr().out
