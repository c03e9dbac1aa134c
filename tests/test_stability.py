"""Tests of the stability bench's balance and decks."""

import importlib.util
import shutil
from pathlib import Path

import pytest

from tonebit.records import RecordError

BENCH = Path(__file__).resolve().parents[1] / "benches" / "stability.py"
SPEC = importlib.util.spec_from_file_location("stability", BENCH)
stability = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(stability)

needs_ngspice = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")

# A limited amplifier of gain 300 whose outputs cross at 12.3 mV
AMPLIFIER = """balance test
vin vin 0 0
b1 y1p 0 v = 0.9 + 0.6*tanh(300*(v(vin)-0.0123))
b2 y1n 0 v = 0.9 - 0.6*tanh(300*(v(vin)-0.0123))
r1 y1p 0 1k
r2 y1n 0 1k
"""


def balance_control(span):
    lines = ["setplot const", *(f"let {name} = 0" for name in stability.BALANCE_VECTORS)]
    lines += stability.balance_steps("offset1", "vin", "y1", span)
    lines += ["set numdgt=15", "print offset1 steps", 'echo "finished"']
    return AMPLIFIER + ".control\n" + "\n".join(lines) + "\n.endc\n.end\n"


@needs_ngspice
def test_balance_finds_the_crossing(tmp_path):
    (tmp_path / "amplifier.sp").write_text(balance_control(0.05))
    text = stability.simulate(tmp_path, "amplifier.sp", "amplifier.log")
    values = stability.printed_values(text, ("offset1", "steps"))
    assert values["offset1"] == pytest.approx(0.0123, abs=1e-12)
    assert values["steps"] < 20


@needs_ngspice
def test_balance_outside_the_span_fails(tmp_path):
    (tmp_path / "amplifier.sp").write_text(balance_control(0.01))
    with pytest.raises(RuntimeError, match="do not cross"):
        stability.simulate(tmp_path, "amplifier.sp", "amplifier.log")


@needs_ngspice
def test_simulate_returns_the_log(tmp_path):
    (tmp_path / "divider.sp").write_text("divider\nv1 a 0 1\nr1 a b 1k\nr2 b 0 1k\n.control\nop\nprint v(b)\necho \"finished\"\n.endc\n.end\n")
    text = stability.simulate(tmp_path, "divider.sp", "divider.log")
    assert "finished" in text
    assert (tmp_path / ".spiceinit").is_file()


@needs_ngspice
def test_simulate_fails_on_a_broken_deck(tmp_path):
    (tmp_path / "broken.sp").write_text("broken\nv1 a 0 1\nr1 a b 1k\n.control\nop\nlet x = v(nowhere) + 1\necho \"finished\"\n.endc\n.end\n")
    with pytest.raises(RuntimeError, match="ngspice failed"):
        stability.simulate(tmp_path, "broken.sp", "broken.log")


def test_printed_values_drop_the_plot():
    text = "const.offset1 = 1.5e-13\nop6.cm1 = 9.004e-01\nTotal iterations = 91\n"
    assert stability.printed_values(text, ("offset1", "cm1")) == {"offset1": 1.5e-13, "cm1": 0.9004}


def test_printed_values_missing_name_fails():
    with pytest.raises(RecordError, match="out2"):
        stability.printed_values("op6.out1 = 1e-12\n", ("out1", "out2"))


def test_printed_values_garbled_value_fails():
    with pytest.raises(RecordError, match="garbled"):
        stability.printed_values("op6.out1 = 1.2.3\n", ("out1",))


def test_node_voltages_skip_branches_and_device_nodes(tmp_path):
    path = tmp_path / "nodes.txt"
    path.write_text("dn = 9.0e-01\nein1#branch = 8.2e-11\nm.xbias.xdiode_0.msky130#body = 6.9e-12\nXINT1.xota_cms = 9.004e-01\n\n")
    assert stability.node_voltages(path) == {"dn": 0.9, "xint1.xota_cms": 0.9004}


def test_node_voltages_garbled_line_fails(tmp_path):
    path = tmp_path / "nodes.txt"
    path.write_text("dn = 9.0e-01\ndp 9.0e-01\n")
    with pytest.raises(RecordError, match="garbled line"):
        stability.node_voltages(path)


def test_node_voltages_missing_file_fails(tmp_path):
    with pytest.raises(RecordError, match="no such file"):
        stability.node_voltages(tmp_path / "nodes.txt")


def test_node_voltages_without_nodes_fail(tmp_path):
    path = tmp_path / "nodes.txt"
    path.write_text("vin#branch = 0\n")
    with pytest.raises(RecordError, match="no node voltages"):
        stability.node_voltages(path)


def test_nodesets_leave_held_nodes_to_their_sources():
    lines = stability.nodeset_lines({"y1p": 0.9, "vin": 1e-13, "xint1.xota_cms": 0.9004, "vdda": 1.8})
    assert lines == [".nodeset v(xint1.xota_cms)=0.9004", ".nodeset v(y1p)=0.9"]


def test_balance_deck_sweeps_nothing():
    deck = stability.balance_deck("header.spice", "cells.spice")
    assert ".options klu" in deck
    assert "\ndc " not in deck and "\nac " not in deck
    assert deck.count("\nalter vin dc = lower") == 1 and deck.count("\nalter vdac dc = lower") == 1
    assert "print all > balance_nodes.txt" in deck


def test_loop_deck_starts_every_run_at_the_balance():
    loops = {"int1_cm": [stability.Probe("xint1", "cm", 1, "xota_cms")]}
    offsets = {"offset1": -1.78795e-13, "offset2": 5.60289e-12}
    deck = stability.loop_deck("header.spice", "cells.spice", loops, offsets, "nodesets.spice")
    assert ".include nodesets.spice" in deck
    assert "vin vin 0 -1.78795e-13" in deck and "vdac vdac 0 5.60289e-12" in deck
    assert deck.count(f"ac {stability.SWEEP}") == 2
    assert "wrdata int1_cm_voltage.txt v(xint1.xota_cms)" in deck


def test_loop_deck_without_an_offset_fails():
    with pytest.raises(KeyError):
        stability.loop_deck("header.spice", "cells.spice", {}, {"offset1": 0.0}, "nodesets.spice")
