"""Flattening of Magic's hierarchical extraction."""

import os
import shutil
import subprocess
from pathlib import Path

import pytest

from tonebit import extraction

ROOT = Path(__file__).resolve().parents[1]

# Two generator cells as Magic writes them: a three-finger pair half whose fingers alternate their source
# and drain, and a MIM capacitor whose own plates carry an extracted coupling
HIERARCHY = """* NGSPICE file created from cell.ext - technology: sky130A

.subckt sky130_fd_pr__nfet_01v8_lvt_AAAA a_1# a_2# a_3# a_4#
X0 a_1# a_2# a_3# a_4# sky130_fd_pr__nfet_01v8_lvt ad=3 pd=10 as=1 ps=4 w=12 l=1
X1 a_3# a_2# a_1# a_4# sky130_fd_pr__nfet_01v8_lvt ad=2 pd=8 as=0 ps=0 w=12 l=1
X2 a_1# a_2# a_3# a_4# sky130_fd_pr__nfet_01v8_lvt ad=0 pd=0 as=5 ps=20 w=12 l=1
C0 a_2# a_1# 0.5f
C1 a_2# a_inner# 1.5f
.ends

.subckt sky130_fd_pr__nfet_01v8_BBBB a_1# a_2# a_3# a_4#
X0 a_1# a_2# a_3# a_4# sky130_fd_pr__nfet_01v8 ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=2
.ends

.subckt sky130_fd_pr__cap_mim_m3_1_CCCC m3_1# c1_1# VSUBS
X0 c1_1# m3_1# sky130_fd_pr__cap_mim_m3_1 l=29.85 w=29.85
C0 m3_1# c1_1# 78.2f
C1 m3_1# VSUBS 18.1f
.ends

.subckt cell out tail in vss
X0 out in tail vss sky130_fd_pr__nfet_01v8_lvt_AAAA
X1 out in tail vss sky130_fd_pr__nfet_01v8_lvt_AAAA
X2 tail tail vss vss sky130_fd_pr__nfet_01v8_BBBB
X3 tail tail vss vss sky130_fd_pr__nfet_01v8_BBBB
X4 in out vss sky130_fd_pr__cap_mim_m3_1_CCCC
C0 out tail 2.5f
C1 tail out 0.5f
C2 out out 9f
.ends
"""


def flat(text=HIERARCHY):
    subcircuits = extraction.parse(text)
    devices, capacitors = extraction.flatten(subcircuits, "cell")
    return extraction.merge_fingers(devices), extraction.merge_capacitors(capacitors)


def test_numbers_with_suffixes():
    print("SPICE numbers with scale suffixes")
    assert extraction.number("1.5782k") == pytest.approx(1578.2)
    assert extraction.number("78.2f") == pytest.approx(78.2e-15)
    assert extraction.number("2meg") == pytest.approx(2e6)
    assert extraction.number("-3e-2") == pytest.approx(-0.03)
    with pytest.raises(extraction.ExtractionError):
        extraction.number("12x")


def test_fingers_merge_with_summed_areas():
    print("six fingers in two generator cells become one line with nf=6")
    devices, _ = flat()
    pair = [device for device in devices if device.model == "sky130_fd_pr__nfet_01v8_lvt"]
    assert len(pair) == 1
    (device,) = pair
    assert device.parameters["nf"] == 6
    assert device.parameters["w"] == pytest.approx(72)
    drain, gate, source, _ = device.nodes
    assert (drain, gate, source) == ("out", "in", "tail")

    # The flipped finger's areas are booked on the nets they touch, not on its own d and s order
    assert device.parameters["ad"] == pytest.approx(2 * (3 + 0 + 0))
    assert device.parameters["as"] == pytest.approx(2 * (1 + 2 + 5))
    assert device.parameters["pd"] == pytest.approx(2 * 10)
    assert device.parameters["ps"] == pytest.approx(2 * (4 + 8 + 20))


def test_single_finger_cells_stay_apart():
    print("single-finger generator cells stay one line each, as the schematic repeats them")
    devices, _ = flat()
    diodes = [device for device in devices if device.model == "sky130_fd_pr__nfet_01v8"]
    assert len(diodes) == 2
    assert all("nf" not in device.parameters for device in diodes)


def test_junction_area_of_each_net():
    print("junction area summed per net, with M multiplying a merged line")
    devices, _ = flat()
    areas = extraction.junction_areas(devices)
    assert areas["out"] == pytest.approx(6)
    assert areas["tail"] == pytest.approx(16 + 2 * 1.16)
    line = "X0 out in tail vss sky130_fd_pr__nfet_01v8_lvt ad=3 as=1 pd=10 ps=4 w=12 l=1 M=6"
    conservative = extraction.read_flat(f".subckt cell out tail in vss\n{line}\n.ends\n")
    assert extraction.junction_areas(conservative)["out"] == pytest.approx(18)


def test_capacitors_summed_and_mim_plates_dropped():
    print("capacitors summed per pair, self loops and the MIM cell's own plate coupling dropped")
    _, capacitors = flat()
    assert capacitors[("out", "tail")] == pytest.approx(3e-15)
    assert capacitors[("in", "out")] == pytest.approx(1e-15)
    assert capacitors[("in", "vss")] == pytest.approx(18.1e-15)
    assert capacitors[("X0_a_inner#", "in")] == pytest.approx(1.5e-15)
    assert capacitors[("X1_a_inner#", "in")] == pytest.approx(1.5e-15)
    assert not any(first == second for first, second in capacitors)


def test_written_order_does_not_follow_the_input_order():
    print("the same netlist in another line order writes the same bytes")
    lines = HIERARCHY.splitlines()
    top = lines.index(".subckt cell out tail in vss")
    shuffled = lines[:top + 1] + list(reversed(lines[top + 1:-1])) + lines[-1:]
    texts = []
    for text in (HIERARCHY, "\n".join(shuffled)):
        subcircuits = extraction.parse(text)
        devices, capacitors = extraction.flatten(subcircuits, "cell")
        texts.append(extraction.write("cell", subcircuits["cell"].ports, extraction.merge_fingers(devices),
                                      extraction.merge_capacitors(capacitors), "cell.spice"))
    assert texts[0] == texts[1]
    assert "nf=6" in texts[0]


def test_capacitor_sum_does_not_follow_the_input_order():
    print("one pair's capacitors summed in either order give the same value, which plain addition does not")
    values = [0.1e-15, 0.2e-15, 0.3e-15]
    assert (values[0] + values[1]) + values[2] != (values[2] + values[1]) + values[0]
    forward = extraction.merge_capacitors([("a", "b", value) for value in values])
    backward = extraction.merge_capacitors([("b", "a", value) for value in reversed(values)])
    assert forward == backward
    assert forward[("a", "b")] == pytest.approx(0.6e-15, rel=1e-12)


@pytest.mark.parametrize("text, message", [
    ("X0 a b c\n", "outside a subcircuit"),
    (".subckt cell a b\nX0 a b sky130_fd_pr__nfet_01v8 w=1 l=1\n.ends\n", "nodes, not 4"),
    (".subckt cell a b\nX0 a b a b sky130_fd_pr__nfet_01v8 w=1 l=1 foo=2\n.ends\n", "parameters"),
    (".subckt cell a b\nC0 a b\n.ends\n", "capacitor line"),
    (".subckt cell a b\nX0 a b a b sky130_fd_pr__nfet_01v8 w=1 l=1\n", "no .ends"),
])
def test_garbled_netlists_fail(text, message):
    print(f"a garbled netlist fails: {message}")
    with pytest.raises(extraction.ExtractionError, match=message):
        subcircuits = extraction.parse(text)
        devices, capacitors = extraction.flatten(subcircuits, "cell")
        extraction.merge_fingers(devices)


def test_missing_file_fails(tmp_path, capsys):
    print("a missing netlist fails with its name")
    assert extraction.main(["flatten", str(tmp_path / "none.spice"), "--top", "cell", "--out", str(tmp_path / "x")]) == 1
    assert "none.spice" in capsys.readouterr().err


def test_missing_net_fails(tmp_path, capsys):
    print("asking for the junction area of a net without junctions fails")
    netlist = tmp_path / "flat.spice"
    netlist.write_text(".subckt cell a b\nX0 a b a b sky130_fd_pr__nfet_01v8 w=1 l=1 ad=1 as=1\n.ends\n")
    assert extraction.main(["areas", str(netlist), "a"]) == 0
    assert extraction.main(["areas", str(netlist), "c"]) == 1
    assert "no MOSFET junction on net c" in capsys.readouterr().err


def test_two_layout_builds_are_byte_identical(tmp_path):
    print("two builds of the drawn integrator1 from scratch give byte-identical simulation netlists")
    for tool in ("magic", "make"):
        assert shutil.which(tool), f"{tool} is needed to build the layout"
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT must name the kit"
    netlists = []
    for build in ("first", "second"):
        copy = tmp_path / build
        shutil.copytree(ROOT, copy, ignore=shutil.ignore_patterns("build", ".git", "__pycache__"))
        print(f"building the layout in {copy}")
        subprocess.run(["make", "layout"], cwd=copy, check=True, stdout=subprocess.DEVNULL)
        netlists.append((copy / "build/layout/integrator1.spice").read_bytes())
    assert netlists[0] == netlists[1]
