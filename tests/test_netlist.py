"""Tests of the probed netlist edits."""

import pytest

from tonebit.netlist import Netlist, NetlistError

TEXT = """* cells
.subckt amp inp inn outp outn vdda vssa
xm1 outn inp tail vssa sky130_fd_pr__nfet_01v8 W=2 L=1
xm2 outp inn tail vssa sky130_fd_pr__nfet_01v8
+ W=2 L=1
xm6 vdda cms ctail vssa sky130_fd_pr__nfet_01v8 W=4 L=1 $ sense
xr1 outp cms vssa sky130_fd_pr__res_high_po w=1.41 l=10
.ends amp
.subckt top a b c d vdda vssa
xamp a b c d vdda vssa amp
xamp2 a b c d vdda vssa amp
.ends top
"""


def test_break_and_probe():
    netlist = Netlist(TEXT)
    amp = netlist.definitions("amp")[0]
    amp.break_net([("xm6", 2)], "cms", "cms_loop")
    assert amp.insert_probe("cm", "cms", "cms_loop") == ("vprobe_cm", "iprobe_cm")
    text = netlist.text()
    assert "xm6 vdda cms_loop ctail vssa sky130_fd_pr__nfet_01v8 W=4 L=1\n" in text
    assert "xr1 outp cms vssa" in text
    assert "vprobe_cm cms_loop cms dc 0 ac 0\niprobe_cm 0 cms dc 0 ac 0\n.ends amp" in text


def test_continuation_lines_are_joined():
    amp = Netlist(TEXT).definitions("amp")[0]
    amp.rename_pin("xm2", 1, "outp", "outp_amp")
    assert "xm2 outp_amp inn tail vssa sky130_fd_pr__nfet_01v8 W=2 L=1" in amp.lines()


def test_instances_of_a_subcircuit():
    top = Netlist(TEXT).definitions("top")[0]
    assert top.instances_of("amp") == ["xamp", "xamp2"]
    assert top.instances_of("AMP") == ["xamp", "xamp2"]
    assert top.instances_of("gmc") == []


def test_equal_definitions_are_all_edited():
    text = TEXT.split(".subckt top")[0] * 2
    netlist = Netlist(text)
    netlist.edit("amp", lambda amp: amp.break_net([("xm6", 2)], "cms", "cms_loop"))
    assert netlist.text().count("xm6 vdda cms_loop") == 2


def test_differing_definitions_fail():
    text = TEXT + TEXT.split(".subckt top")[0].replace("W=4", "W=8")
    with pytest.raises(NetlistError, match="2 different definitions of subcircuit amp"):
        Netlist(text).definitions("amp")


@pytest.mark.parametrize("action, message", [
    (lambda netlist: netlist.definitions("ota"), "no subcircuit ota"),
    (lambda netlist: netlist.definitions("amp")[0].rename_pin("xm9", 2, "cms", "x"), "no instance xm9"),
    (lambda netlist: netlist.definitions("amp")[0].rename_pin("xm6", 2, "pg", "x"), "node 2 of xm6 in amp is cms, not pg"),
    (lambda netlist: netlist.definitions("amp")[0].rename_pin("xm6", 9, "cms", "x"), "is missing"),
    (lambda netlist: netlist.definitions("amp")[0].break_net([("xm6", 2)], "cms", "tail"), "already has a net tail"),
    (lambda netlist: netlist.definitions("amp")[0].break_net([("xm6", 2)], "pg", "pg_loop"), "has no net pg"),
    (lambda netlist: netlist.definitions("amp")[0].insert_probe("cm", "cms", "absent"), "has no net absent"),
])
def test_missing_parts_fail(action, message):
    with pytest.raises(NetlistError, match=message):
        action(Netlist(TEXT))


def test_probe_name_clash_fails():
    amp = Netlist(TEXT).definitions("amp")[0]
    amp.insert_probe("cm", "cms", "outp")
    with pytest.raises(NetlistError, match="already has an instance vprobe_cm"):
        amp.insert_probe("cm", "cms", "outn")


@pytest.mark.parametrize("text, message", [
    (".subckt amp a b\nr1 a b 1k\n", "no .ends"),
    ("r1 a b 1k\n.ends\n", ".ends without"),
    (".subckt amp a b\n.subckt inner c\n.ends\n.ends\n", "holds another"),
])
def test_garbled_netlist_fails(text, message):
    with pytest.raises(NetlistError, match=message):
        Netlist(text)


def test_missing_file_fails(tmp_path):
    with pytest.raises(NetlistError, match="no such file"):
        Netlist.read(tmp_path / "cells.spice")
