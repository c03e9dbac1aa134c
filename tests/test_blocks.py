"""Tests of the block-run measurements behind the loop model."""

import math
from pathlib import Path

import numpy as np
import pytest

from tonebit import blocks
from tonebit.blocks import BlockError

CLOCK = blocks.CLOCK_S
BENCHES = blocks.BENCHES
CELLS = Path(__file__).resolve().parents[1] / "cells"

# Half the ramp's change over one period, the resolution of the offset
STEP = blocks.RAMP_MV * 1e-3 / blocks.RAMP_PERIODS


def integrator(frequency, gain, leak, pole_hz):
    s = 2j * np.pi * frequency
    omega = 2 * np.pi * pole_hz
    return gain / (s + leak) * omega / (s + omega)


def test_integrator_fit_recovers_a_known_integrator():
    frequency = np.logspace(0, 9, 181)
    gain, leak, pole = 8.5e6, 3.8e4, 30e6
    fitted = blocks.integrator_fit(frequency, integrator(frequency, gain, leak, pole), gain / leak)
    assert fitted[0] == pytest.approx(gain, rel=1e-3)
    assert fitted[1] == pytest.approx(leak, rel=1e-3)
    assert fitted[2] == pytest.approx(pole, rel=1e-2)


def test_integrator_fit_keeps_the_sign_of_a_latched_integrator():
    frequency = np.logspace(0, 9, 181)
    gain, leak, pole = -4.7e6, -2.0e4, 45e6
    fitted = blocks.integrator_fit(frequency, integrator(frequency, gain, leak, pole), gain / leak)
    assert fitted[0] == pytest.approx(gain, rel=1e-3)
    assert fitted[1] == pytest.approx(leak, rel=1e-3)


def test_integrator_fit_needs_a_pole():
    frequency = np.logspace(0, 9, 181)
    response = 8.5e6 / (2j * np.pi * frequency + 3.8e4)
    with pytest.raises(BlockError):
        blocks.integrator_fit(frequency, response, 8.5e6 / 3.8e4)


def test_integrator_fit_needs_the_fit_frequencies():
    frequency = np.logspace(0, 6, 61)
    with pytest.raises(BlockError):
        blocks.integrator_fit(frequency, integrator(frequency, 1e6, 1e4, 30e6), 100)


def test_band_density_of_a_flat_and_a_stepped_spectrum():
    frequency = np.linspace(500, 250e3, 500)
    assert blocks.band_density(frequency, np.full(500, 2e-8)) == pytest.approx(2e-8)
    stepped = np.where(frequency < 125250, 1e-7, 0.0)
    assert blocks.band_density(frequency, stepped) == pytest.approx(1e-7 / math.sqrt(2), rel=0.01)


def test_band_density_rejects_bad_spectra():
    frequency = np.linspace(500, 250e3, 500)
    with pytest.raises(BlockError):
        blocks.band_density(frequency, np.full(500, -1e-8))
    with pytest.raises(BlockError):
        blocks.band_density(np.array([1e6, 2e6]), np.array([1e-8, 1e-8]))


def test_crossings_of_a_sine():
    time = np.linspace(0, 1, 100001)
    rising, falling = blocks.crossings(time, np.sin(2 * np.pi * 2 * time + 0.1))
    assert rising == pytest.approx([(1 - 0.1 / (2 * np.pi)) / 2, (2 - 0.1 / (2 * np.pi)) / 2], abs=1e-5)
    assert len(falling) == 2


def edge_waveforms(rise, fall, offset, supply=1.8, high=0.998, low=-0.997):
    """A clock, a stimulus as the edge deck drives it, and an ideal comparator and DAC after it."""
    periods = blocks.TOGGLES + blocks.RAMP_PERIODS + 1
    time = np.arange(0, periods * CLOCK, 5e-12)
    clock = np.where((time % CLOCK) < CLOCK / 2, supply, 0.0)
    clock[time < 1e-12] = 0.0
    pwl, _ = blocks.edge_stimulus()
    words = pwl.split()
    points = [(float(words[i][:-1]) * 1e-9, float(words[i + 1][:-1]) * 1e-3) for i in range(0, len(words), 2)]
    stimulus = np.interp(time, *zip(*points))
    dac = np.full_like(time, low * supply)
    level = low * supply
    for edge in range(1, periods):
        moment = edge * CLOCK
        decision = np.interp(moment, time, stimulus) + offset > 0
        new = (high if decision else low) * supply
        if new != level:
            delay = rise if new > level else fall
            dac[time >= moment + delay] = new
            level = new
    return time, clock, dac, stimulus


@pytest.mark.parametrize("rise, fall", [(2.2e-9, 2.3e-9), (2.3e-9, 2.2e-9)])
def test_edge_figures_time_both_edges(rise, fall):
    time, clock, dac, stimulus = edge_waveforms(rise, fall, 4e-3)
    figures = blocks.edge_figures(time, clock, dac, stimulus, 1.8)
    assert figures["dac_rise_s"] == pytest.approx(rise, abs=20e-12)
    assert figures["dac_fall_s"] == pytest.approx(fall, abs=20e-12)
    assert figures["dac_high_fs"] == pytest.approx(0.998)
    assert figures["dac_low_fs"] == pytest.approx(-0.997)
    assert figures["comparator_offset_v"] == pytest.approx(4e-3, abs=STEP)


def test_edge_figures_offset_sign():
    time, clock, dac, stimulus = edge_waveforms(2.2e-9, 2.2e-9, -11.0e-3)
    assert blocks.edge_figures(time, clock, dac, stimulus, 1.8)["comparator_offset_v"] == pytest.approx(-11.0e-3, abs=STEP)


def test_edge_figures_reject_a_dac_that_does_not_follow():
    time, clock, dac, stimulus = edge_waveforms(2.2e-9, 2.2e-9, 0.0)
    with pytest.raises(BlockError):
        blocks.edge_figures(time, clock, -dac, stimulus, 1.8)
    with pytest.raises(BlockError):
        blocks.edge_figures(time, clock, np.full_like(dac, 1.0), stimulus, 1.8)


def test_parse_figures():
    assert blocks.parse_figures("a_b = 1.5\nnoise\ndc_in1 = -2E+01\n") == {"a_b": 1.5, "dc_in1": -20.0}
    with pytest.raises(BlockError):
        blocks.parse_figures("dc_in1 = nan\n")
    with pytest.raises(BlockError):
        blocks.parse_figures("dc_in1 = 1.2.3\n")


def test_header_of_run(tmp_path):
    run = tmp_path / "run.sp"
    run.write_text("* run at tt\n.lib models\n.temp 27\n.include cells.spice\nxdut a b cell\n")
    assert blocks.header_of_run(run) == ".lib models\n.temp 27\n"
    run.write_text("* run at tt\n.temp 27\n")
    with pytest.raises(BlockError):
        blocks.header_of_run(run)
    with pytest.raises(OSError):
        blocks.header_of_run(tmp_path / "none.sp")


def test_pair_devices(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(
        ".subckt other a b\nXin_p a b c d model w=9 l=9\n.ends\n"
        ".subckt comparator inp inn clk pd q qb vdda vssa\n"
        "Xin_p xp inp tail vssa sky130_fd_pr__nfet_01v8_lvt w=2\n+ l=0.15 $ pair\n"
        "Xin_n xn inn tail vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15\n"
        "Xtail tail cks vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15\n.ends comparator\n"
    )
    lines = blocks.pair_devices(netlist)
    assert lines[0] == "xpair_p dp gp tail 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15"
    assert lines[2] == "xtail tail vdda 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15"
    netlist.write_text(".subckt comparator a\n.ends\n")
    with pytest.raises(BlockError):
        blocks.pair_devices(netlist)


def test_path_gain_with_a_known_pole_and_an_extra_delay():
    frequency = np.logspace(0, 9, 181)
    gain, leak, pole = 4.7e6, 1.2e5, 45e6
    delayed = integrator(frequency, gain, leak, pole) * np.exp(-2j * np.pi * frequency * 5e-9)
    fitted = blocks.path_gain(frequency, delayed, gain / leak, pole)
    assert fitted[0] == pytest.approx(gain, rel=2e-3)
    assert fitted[1] == pytest.approx(leak, rel=2e-3)
    assert fitted[2] == pytest.approx(360 * 16e6 * 5e-9, abs=0.5)
    assert blocks.path_gain(frequency, integrator(frequency, -gain, -leak, pole), gain / leak, pole)[1] == pytest.approx(-leak, rel=1e-3)
    with pytest.raises(BlockError):
        blocks.path_gain(frequency, delayed, gain / leak, 0.0)


def test_resonator_gain_takes_a_falling_y1_as_a_positive_gain():
    # The nominal resonator, 0.023 of a 5.34e6 1/s DAC path, into an integrator of 41 dB with a 51 MHz pole
    frequency = np.logspace(0, 9, 181)
    gain, leak, pole = 1.2286e5, 4.17e4, 51e6
    measured = integrator(frequency, -gain, leak, pole) * np.exp(-2j * np.pi * frequency * 4e-9)
    resonator, lag = blocks.resonator_gain(frequency, measured, -gain / leak, pole)
    assert resonator == pytest.approx(gain, rel=2e-3)
    assert lag == pytest.approx(360 * 16e6 * 4e-9, abs=0.5)

    # A resonator wired the other way round keeps its sign
    swapped, _ = blocks.resonator_gain(frequency, -measured, gain / leak, pole)
    assert swapped == pytest.approx(-gain, rel=2e-3)


def test_resonator_gain_needs_the_fit_frequencies_and_a_dc_gain():
    frequency = np.logspace(0, 6, 61)
    with pytest.raises(BlockError):
        blocks.resonator_gain(frequency, integrator(frequency, -1.2e5, 4e4, 51e6), -3.0, 51e6)
    frequency = np.logspace(0, 9, 181)
    with pytest.raises(BlockError):
        blocks.resonator_gain(frequency, integrator(frequency, -1.2e5, 4e4, 51e6), 0.0, 51e6)


def test_filter_run_without_the_resonator_figure_fails(tmp_path, monkeypatch):
    figures = {"ac_full": 0.0, "residue1_v": 0.0, "residue2_v": 0.0, "cm1_shift_v": 0.0, "cm2_shift_v": 0.0,
               "dc_in1": 200.0, "dc_dac1": 200.0, "dc_dac2": 60.0, "dc_in2": 1e4}
    monkeypatch.setattr(blocks, "run_deck", lambda folder, name, text: figures)
    with pytest.raises(BlockError, match="dc_res1"):
        blocks.filter_runs(tmp_path, "header.spice", "cells.spice", 1.8, False, "{vdd}")

    # A run whose AC set is not the one asked for
    with pytest.raises(BlockError, match="ac_full = 0, not 1"):
        blocks.filter_runs(tmp_path, "header.spice", "cells.spice", 1.8, True, "{vdd}")


class Stop(Exception):
    pass


def test_each_block_deck_is_found_and_filled(tmp_path, monkeypatch):
    header, netlist, kit = tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path / "kit.spice"
    header.write_text(".temp 27\n")
    netlist.write_text((CELLS / "comparator.sp").read_text())
    kit.write_text("* kit cells\n")
    folder = tmp_path / "blocks"
    folder.mkdir()

    # Record what each deck lacks in its folder, in place of running ngspice
    lacking = {}

    def run(folder, name, text):
        lacking[name] = blocks.missing_includes(folder, text)
        return {}

    def read(path, names):
        if path.name == "edges.txt":
            raise Stop
        return np.linspace(500, 250e3, 500), {"inoise_spectrum": np.full(500, 1e-8)}

    monkeypatch.setattr(blocks, "run_deck", run)
    monkeypatch.setattr(blocks, "read_real", read)
    for full, gcen in ((True, "{vdd}"), (False, "0")):
        with pytest.raises(BlockError, match="ac_full"):
            blocks.filter_runs(folder, header, netlist, 1.8, full, gcen)
        assert lacking.pop("filter") == []
    with pytest.raises(Stop):
        blocks.edge_runs(folder, header, netlist, kit, 1.8)
    assert lacking.pop("edges") == []
    blocks.noise_runs(folder, header, netlist, 1.8, 2e-9, "{vdd}")
    assert lacking == {"int2_noise": [], "comparator_noise": []}
    with pytest.raises(BlockError):
        blocks.retiming_runs(folder, header, netlist, kit, 1.8, 40e6)
    assert lacking.pop("jitter") == []
    assert sorted(path.name for path in BENCHES.glob("block_*.sp")) == sorted(
        f"block_{name}.sp" for name in ("filter", "edges", "int2_noise", "comparator_noise", "jitter", "kickback"))

    # Each include names the folder's files, not the benches' own
    assert (folder / "block_corner.inc").read_text().splitlines()[-1] == f".include {header}"
    assert (folder / "block_cells.inc").read_text().splitlines()[-1] == f".include {netlist}"
    assert (folder / "block_gcen.inc").read_text().splitlines()[-1] == ".param gcen_level={vdd}"


def test_a_block_deck_that_is_missing_or_unfilled_fails(tmp_path):
    with pytest.raises(BlockError, match="no deck"):
        blocks.block_deck("none")
    with pytest.raises(BlockError, match="block_corner.inc"):
        blocks.run_deck(tmp_path, "filter", blocks.block_deck("filter"))
    (tmp_path / "block_corner.inc").write_text(".include header.spice\n")
    with pytest.raises(BlockError, match="header.spice"):
        blocks.run_deck(tmp_path, "comparator_noise", blocks.block_deck("comparator_noise"))
    assert not (tmp_path / "block_comparator_noise.sp").exists()


def test_the_benches_hold_the_includes_for_runs_by_hand():
    for deck in BENCHES.glob("block_*.sp"):
        assert blocks.missing_includes(BENCHES, deck.read_text()) == [], deck.name
    assert (BENCHES / "block_gcen.inc").read_text().splitlines() == blocks.gcen_lines("{vdd}")
    assert (BENCHES / "block_edge_stimulus.inc").read_text().splitlines() == blocks.edge_stimulus_lines()
    pair = (BENCHES / "block_comparator_pair.inc").read_text().splitlines()
    assert [line for line in pair if not line.startswith("*")] == blocks.pair_devices(CELLS / "comparator.sp")


def test_edge_stimulus_include_keeps_the_run_length_exact():
    lines = blocks.edge_stimulus_lines()
    _, stop = blocks.edge_stimulus()
    assert f'set edge_stop = "{stop:.3f}n"' in lines
    assert stop == pytest.approx((blocks.TOGGLES + blocks.RAMP_PERIODS + 1.5) * CLOCK * 1e9)


def test_netlist_source(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* The cells\n* integrator1, extracted by the project\n.subckt integrator1 a b\n.ends\n")
    assert "extracted" in blocks.netlist_source(netlist)
    netlist.write_text("* integrator1\n.subckt integrator1 a b\n.ends\n")
    assert blocks.netlist_source(netlist) == "every block from its schematic"
    netlist.write_text(".subckt other a\n.ends\n")
    with pytest.raises(BlockError):
        blocks.netlist_source(netlist)


# Retiming jitter

def test_stage_jitter_of_a_flat_density():
    frequency = np.linspace(1e6, 10e9, 2001)
    slope, supply = 2e9, 1.8
    low = 1 / (2 * math.pi ** 2 * supply / slope)
    expected = 1e-8 * math.sqrt(10e9 - low) / slope
    assert blocks.stage_jitter(frequency, np.full(2001, 1e-8), slope, supply) == pytest.approx(expected, rel=1e-6)


def test_stage_jitter_of_a_capacitive_density():
    # A noise current on a load capacitance gives a density c/f, whose power above the bound is c^2 (1/low - 1/top)
    frequency = np.logspace(3, 11, 1601)
    slope, supply, scale = -3e9, 1.8, 20.0
    low = 1 / (2 * math.pi ** 2 * supply / abs(slope))
    expected = scale * math.sqrt(1 / low - 1 / frequency[-1]) / abs(slope)
    assert blocks.stage_jitter(frequency, scale / frequency, slope, supply) == pytest.approx(expected, rel=1e-3)
    assert expected == pytest.approx(0.66e-12, rel=0.05)


def test_stage_jitter_sums_in_power():
    frequency = np.linspace(1e5, 10e9, 2001)
    flat = np.full(2001, 1e-8)
    stages = [(frequency, flat, 2e9), (frequency, 2 * flat, 2e9)]
    single = [blocks.stage_jitter(*stage, 1.8) for stage in stages]
    for order in (stages, stages[::-1]):
        parameters, report = blocks.jitter_figures(order, 1.8)
        assert parameters["dac_jitter_s"] == pytest.approx(math.hypot(*single), rel=1e-9)
        assert report["jitter_largest_stage_s"] == pytest.approx(max(single))
        assert report["dac_jitter_static_s"] > parameters["dac_jitter_s"]
    assert blocks.jitter_figures(stages, 1.8)[1]["jitter_largest_stage"] == 2
    assert blocks.jitter_figures(stages[::-1], 1.8)[1]["jitter_largest_stage"] == 1


@pytest.mark.parametrize("frequency, density, slope", [
    (np.linspace(1e6, 10e9, 11), np.full(11, 1e-8), 0.0),
    (np.linspace(1e6, 10e9, 11), np.full(11, 1e-8), math.nan),
    (np.linspace(10e9, 1e6, 11), np.full(11, 1e-8), 2e9),
    (np.linspace(1e6, 10e9, 11), np.full(11, -1e-8), 2e9),
    (np.linspace(1e6, 10e9, 11), np.full(10, 1e-8), 2e9),
    (np.linspace(1e3, 1e6, 11), np.full(11, 1e-8), 2e9),
])
def test_stage_jitter_rejects_garbled_input(frequency, density, slope):
    with pytest.raises(BlockError):
        blocks.stage_jitter(frequency, density, slope, 1.8)


def test_jitter_needs_a_stage():
    with pytest.raises(BlockError):
        blocks.jitter_figures([], 1.8)


# Comparator kickback

KICKBACK = {"kickback_decided": 1, "kickback_area_v_s": -6e-15, "kickback_max_v": 1.4e-4, "kickback_min_v": -1.7e-4,
            "kickback_next_edge_v": -6e-8, "kickback_before_reset_v": -4e-7}


@pytest.mark.parametrize("highest, lowest, expected", [(1.4e-4, -1.7e-4, -1.7e-4), (1.7e-4, -1.4e-4, 1.7e-4),
                                                       (2e-4, -2e-4, 2e-4)])
def test_signed_peak_in_either_order(highest, lowest, expected):
    assert blocks.signed_peak(highest, lowest) == expected


def test_kickback_step_carries_the_area():
    pole_hz = 50e6
    parameters, report = blocks.kickback_figures(KICKBACK, pole_hz)
    step = parameters["comparator_kickback_v"]

    # A step decaying at the pole has the area step / omega
    assert step / (2 * math.pi * pole_hz) == pytest.approx(-6e-15)
    assert step < 0
    assert report["kickback_peak_v"] == -1.7e-4


@pytest.mark.parametrize("changes", [{"kickback_decided": 0}, {"kickback_area_v_s": None}, {"kickback_max_v": None}])
def test_kickback_rejects_a_failed_run(changes):
    figures = {name: value for name, value in (KICKBACK | changes).items() if value is not None}
    with pytest.raises(BlockError):
        blocks.kickback_figures(figures, 50e6)


def test_kickback_needs_a_pole():
    with pytest.raises(BlockError):
        blocks.kickback_figures(KICKBACK, 0.0)


# Plain decks

@pytest.mark.parametrize("name", ["jitter", "kickback"])
def test_retiming_decks_include_the_corner_file(name):
    text = (blocks.BENCHES / f"block_{name}.sp").read_text()
    for include in ("block_corner.inc", "block_cells.inc", "block_kit_cells.inc"):
        assert f".include {include}" in text
    assert "finished" in text and "rusage all" in text


def test_missing_deck_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(blocks, "BENCHES", tmp_path)
    with pytest.raises(BlockError, match="no deck"):
        blocks.jitter_runs(tmp_path, 1.8)
