"""Block runs that give the loop model its parameters."""

import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from .records import RecordError, read_rows

BENCHES = Path(__file__).resolve().parents[1] / "benches"
SPICEINIT = BENCHES / ".spiceinit"
CLOCK_S = 31.25e-9
BAND_HZ = 250e3
NOISE_START_HZ = 500.0

# Frequencies of the integrator fit: mid band for the integration constant, half the clock for the OTA's pole
MID_HZ = 1e6
POLE_HZ = 16e6

FIGURE = re.compile(r"^([a-z][a-z0-9_]*) = (\S+)\s*$")
INCLUDE = re.compile(r"^\s*\.include\s+['\"]?([^'\"\s]+)", re.IGNORECASE | re.MULTILINE)


class BlockError(RuntimeError):
    """A block run that failed or gave no usable figure."""


# Decks and includes

def block_deck(name):
    """The text of benches/block_NAME.sp, the plain deck of one block run."""
    path = BENCHES / f"block_{name}.sp"
    if not path.is_file():
        raise BlockError(f"block {name}: no deck {path}")
    return path.read_text()


def write_include(folder, name, *lines):
    """Write block_NAME.inc into a run folder, one of the files that the block decks include by name."""
    (Path(folder) / f"block_{name}.inc").write_text("\n".join(lines) + "\n")


def missing_includes(folder, text):
    """The included files of a deck, and of the block includes that it names, which do not exist."""
    missing = []
    for name in INCLUDE.findall(text):
        path = Path(folder) / name
        if not path.is_file():
            missing.append(str(path))
        elif path.suffix == ".inc":
            missing += missing_includes(path.parent, path.read_text(errors="replace"))
    return missing


def corner_includes(folder, header, netlist, kit_cells=None):
    """The corner header and the cells, as block_corner.inc and block_cells.inc, and the kit's standard cells as
    block_kit_cells.inc where given."""
    write_include(folder, "corner", "* models, temperature and supplies of this corner", f".include {header}")
    write_include(folder, "cells", "* the cells as signoff netlists them", f".include {netlist}")
    if kit_cells is not None:
        write_include(folder, "kit_cells", "* the kit's standard cells", f".include {kit_cells}")


def gcen_lines(gcen):
    """block_gcen.inc, with the level that drives gcen in the integrator runs."""
    state = "held off" if gcen == "0" else "on"
    return [f"* transconductors {state}", f".param gcen_level={gcen}"]


# Edge stimulus

TOGGLES = 16
# The comparator's offset reached more than 23 mV in mismatch samples at ss_cold, so both reach well beyond it.
TOGGLE_MV = 200.0
RAMP_PERIODS = 40
RAMP_MV = 100.0


def edge_stimulus():
    """Comparator input: alternating levels, changed mid-period, then a slow ramp through zero."""
    period = CLOCK_S * 1e9
    points = [(0.0, -TOGGLE_MV)]
    for index in range(TOGGLES):
        level = TOGGLE_MV if index % 2 == 0 else -TOGGLE_MV
        start = (index + 0.5) * period
        points += [(start, points[-1][1]), (start + 0.1, level)]
    ramp_start = (TOGGLES + 0.5) * period
    ramp_stop = ramp_start + RAMP_PERIODS * period
    points += [(ramp_start, points[-1][1]), (ramp_start + 0.1, -RAMP_MV), (ramp_stop, RAMP_MV)]
    text = " ".join(f"{time:.3f}n {value:.4f}m" for time, value in points)
    return text, ramp_start + RAMP_PERIODS * period + period


def edge_stimulus_lines():
    """block_edge_stimulus.inc, with the comparator's input source and the length of the run.

    The length reaches the control section as a string, because a number there is rounded to six digits.
    """
    pwl, stop = edge_stimulus()
    return [
        f"* {TOGGLES} periods of +-{TOGGLE_MV:g} mV alternating, then a ramp of +-{RAMP_MV:g} mV over {RAMP_PERIODS} periods",
        f"vdiff diff 0 pwl({pwl})",
        ".control",
        f'set edge_stop = "{stop:.3f}n"',
        ".endc",
    ]


# Running

def run_deck(folder, name, text):
    """Run one deck in its folder and return the figures that it echoed."""
    folder = Path(folder)
    deck = folder / f"block_{name}.sp"
    log = folder / f"block_{name}.log"
    missing = missing_includes(folder, text)
    if missing:
        raise BlockError(f"block {name}: no {', '.join(missing)}, which the deck includes")
    deck.write_text(text)
    (folder / ".spiceinit").write_text(SPICEINIT.read_text())
    print(f"running block {name}", flush=True)
    with log.open("w") as output:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=output, stderr=subprocess.STDOUT)
    content = log.read_text(errors="replace")
    lines = [line.strip() for line in content.splitlines() if not line.strip().lower().startswith("warning")]
    errors = [line for line in lines if any(word in line.lower() for word in ("error", "failed", "undefined"))]
    if result.returncode != 0 or errors or "finished" not in content.split():
        detail = errors[0] if errors else f"exit status {result.returncode}"
        raise BlockError(f"block {name}: ngspice failed ({detail}), see {log}")
    return parse_figures(content, log)


def parse_figures(text, source="log"):
    """Every 'name = number' line of a run log."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if not match:
            continue
        name, value = match.groups()
        try:
            number = float(value)
        except ValueError:
            raise BlockError(f"{source}: figure {name} is not a number: {value!r}") from None
        if not math.isfinite(number):
            raise BlockError(f"{source}: figure {name} is not finite: {value!r}")
        figures[name] = number
    return figures


def need(figures, name, source):
    if name not in figures:
        raise BlockError(f"{source} gave no {name}")
    return figures[name]


def read_complex(path, names):
    """Frequency and complex columns of an ngspice wrdata file of AC vectors."""
    header, rows = read_rows(path)
    if header is None:
        raise RecordError(f"{path}: no header of vector names")
    data = np.array(rows)
    columns = {}
    for name in names:
        places = [index for index, word in enumerate(header) if word == name]
        if len(places) != 2:
            raise RecordError(f"{path}: vector {name} has {len(places)} columns, not a real and an imaginary one")
        columns[name] = data[:, places[0]] + 1j * data[:, places[1]]
    frequency = data[:, 0]
    if np.any(np.diff(frequency) <= 0):
        raise RecordError(f"{path}: frequencies do not rise")
    return frequency, columns


def read_real(path, names):
    """Scale and real columns of an ngspice wrdata file."""
    header, rows = read_rows(path)
    if header is None:
        raise RecordError(f"{path}: no header of vector names")
    data = np.array(rows)
    columns = {}
    for name in names:
        if name not in header:
            raise RecordError(f"{path}: no column {name}")
        columns[name] = data[:, header.index(name)]
    return data[:, 0], columns


# Fits

def sampled_response(frequency, response, dc_gain, low_hz, high_hz):
    """An interpolator of a complex AC response, after checking that the sweep covers both fit frequencies."""
    frequency = np.asarray(frequency, dtype=float)
    response = np.asarray(response, dtype=complex)
    if not frequency[0] <= low_hz < high_hz <= frequency[-1]:
        raise BlockError(f"the AC sweep from {frequency[0]:g} to {frequency[-1]:g} Hz misses {low_hz:g} or {high_hz:g} Hz")
    if dc_gain == 0 or not math.isfinite(dc_gain):
        raise BlockError(f"DC gain {dc_gain} cannot set a leak")

    def at(hz):
        return np.interp(hz, frequency, response.real) + 1j * np.interp(hz, frequency, response.imag)

    return at


def integrator_fit(frequency, response, dc_gain, mid_hz=MID_HZ, pole_hz=POLE_HZ):
    """Integration constant K (1/s), leak pole p (1/s) and OTA pole (Hz) of H(s) = K/(s + p) * w/(s + w).

    K and p carry the path's sign, so that a latched integrator shows as a negative p. The OTA pole is the single
    pole whose phase matches the excess phase at pole_hz.
    """
    at = sampled_response(frequency, response, dc_gain, mid_hz, pole_hz)
    mid, high = at(mid_hz), at(pole_hz)
    omega_mid, omega_high = 2 * math.pi * mid_hz, 2 * math.pi * pole_hz
    pole = math.inf
    for _ in range(5):
        gain = (mid * (1j * omega_mid) * (1 + 1j * omega_mid / pole)).real
        leak = gain / dc_gain
        lag = -np.angle(high * (1j * omega_high + leak) / gain)
        if not 0 < lag < math.pi / 2:
            raise BlockError(f"the excess phase at {pole_hz:g} Hz is {math.degrees(lag):.1f} deg, not that of one pole")
        pole = omega_high / math.tan(lag)
    gain = (mid * (1j * omega_mid) * (1 + 1j * omega_mid / pole)).real
    return gain, gain / dc_gain, pole / (2 * math.pi)


def path_gain(frequency, response, dc_gain, pole_hz, mid_hz=MID_HZ, lag_hz=POLE_HZ):
    """Integration constant K (1/s) and leak pole p (1/s) of one more path into an integrator whose OTA pole is
    known, with the path's own lag at lag_hz beyond that of the integrator, in degrees.

    A path through a long resistor adds its own distributed delay, which belongs to that path and not to the OTA,
    so it is reported rather than fitted.
    """
    at = sampled_response(frequency, response, dc_gain, mid_hz, lag_hz)
    if not pole_hz > 0:
        raise BlockError(f"OTA pole {pole_hz} Hz is not positive")

    omega_mid, omega_lag, omega_pole = 2 * math.pi * mid_hz, 2 * math.pi * lag_hz, 2 * math.pi * pole_hz
    gain = (at(mid_hz) * (1j * omega_mid) * (1 + 1j * omega_mid / omega_pole)).real
    leak = gain / dc_gain
    fitted = gain / (1j * omega_lag + leak) / (1 + 1j * omega_lag / omega_pole)
    return gain, leak, -math.degrees(np.angle(at(lag_hz) / fitted))


def resonator_gain(frequency, response, dc_gain, pole_hz):
    """The resonator's gain r (1/s) from y2 into the first integrator, and its lag at 16 MHz in degrees.

    The run wires the resonator as the modulator does, crossed like the first DAC, so a resonator that closes a
    local loop of negative feedback gives a falling y1 for a rising test source, and a positive r. A wrong sign
    is kept, so that the model shows what it does to the loop.
    """
    gain, _, lag = path_gain(frequency, response, dc_gain, pole_hz)
    return -gain, lag


def band_density(frequency, spectrum, start=NOISE_START_HZ, stop=BAND_HZ):
    """rms density over a band from an input-referred noise spectrum in units per root hertz."""
    frequency = np.asarray(frequency, dtype=float)
    spectrum = np.asarray(spectrum, dtype=float)
    inside = (frequency >= start * (1 - 1e-9)) & (frequency <= stop * (1 + 1e-9))
    if np.count_nonzero(inside) < 2:
        raise BlockError(f"the noise spectrum has too few points from {start:g} to {stop:g} Hz")
    if np.any(spectrum[inside] < 0):
        raise BlockError("the noise spectrum has a negative density")
    squared, band = spectrum[inside] ** 2, frequency[inside]
    power = float(np.sum((squared[1:] + squared[:-1]) / 2 * np.diff(band)))
    return math.sqrt(power / (frequency[inside][-1] - frequency[inside][0]))


def crossings(time, values, level=0.0):
    """Times where values cross level, rising and falling, by linear interpolation."""
    time = np.asarray(time, dtype=float)
    shifted = np.asarray(values, dtype=float) - level
    rising, falling = [], []
    for index in np.nonzero(np.sign(shifted[:-1]) != np.sign(shifted[1:]))[0]:
        if shifted[index] == 0:
            continue
        fraction = shifted[index] / (shifted[index] - shifted[index + 1])
        moment = time[index] + fraction * (time[index + 1] - time[index])
        (rising if shifted[index + 1] > shifted[index] else falling).append(moment)
    return np.array(rising), np.array(falling)


def edge_figures(time, clock, dac, stimulus, supply):
    """DAC edge delays after the sampling edge, DAC levels in FS, and the comparator's offset."""
    half = supply / 2
    clock_edges, _ = crossings(time, clock, half)
    if len(clock_edges) < TOGGLES + RAMP_PERIODS:
        raise BlockError(f"the clock has {len(clock_edges)} rising edges, not {TOGGLES + RAMP_PERIODS}")
    rising, falling = crossings(time, dac, 0.0)

    # Pair each DAC edge in the alternating part with the latest clock edge before it
    def delays(edges):
        found = []
        for edge in edges:
            before = clock_edges[clock_edges < edge]
            if len(before) and 2 <= np.searchsorted(clock_edges, edge) <= TOGGLES:
                found.append(edge - before[-1])
        return np.array(found)

    rise, fall = delays(rising), delays(falling)
    if len(rise) < 3 or len(fall) < 3:
        raise BlockError(f"the DAC toggled {len(rise)} times up and {len(fall)} down, too few to time its edges")
    for name, values in (("rising", rise), ("falling", fall)):
        if np.ptp(values) > 0.1 * CLOCK_S or np.max(values) >= CLOCK_S:
            raise BlockError(f"the {name} DAC edges lie {values.min() * 1e9:.2f} to {values.max() * 1e9:.2f} ns after the clock")

    # Take each level over the last fifth of the period before a sampling edge
    highs, lows = [], []
    for edge in clock_edges[2:TOGGLES + 1]:
        window = (time > edge - 0.2 * CLOCK_S) & (time < edge - 0.02 * CLOCK_S)
        level = float(np.mean(dac[window])) if np.any(window) else math.nan
        decision = float(np.interp(edge - CLOCK_S + 1e-10, time, stimulus))
        if not math.isfinite(level):
            raise BlockError("no DAC samples before a clock edge")
        if np.sign(level) != np.sign(decision):
            raise BlockError(f"the DAC level {level:.3f} V does not follow the input {decision * 1e3:.1f} mV of the decision before")
        (highs if level > 0 else lows).append(level)
    if not highs or not lows:
        raise BlockError("the DAC did not take both levels")

    # The ramp's sign change in the decisions sets the offset
    ramp_edges = clock_edges[TOGGLES + 2:TOGGLES + RAMP_PERIODS]
    inputs = np.interp(ramp_edges, time, stimulus)
    after = ramp_edges + 0.6 * CLOCK_S
    decided = np.sign(np.interp(after, time, dac))
    if decided[0] >= 0 or decided[-1] <= 0:
        raise BlockError("the ramp did not carry the decision from low to high")
    first_high = int(np.argmax(decided > 0))
    if np.any(decided[first_high:] <= 0):
        raise BlockError("the decisions along the ramp changed sign more than once")
    threshold = (inputs[first_high - 1] + inputs[first_high]) / 2
    return {
        "dac_rise_s": float(np.mean(rise)),
        "dac_fall_s": float(np.mean(fall)),
        "dac_high_fs": float(np.mean(highs)) / supply,
        "dac_low_fs": float(np.mean(lows)) / supply,
        "comparator_offset_v": -float(threshold),
    }


# Netlist pieces

def device_line(netlist, cell, device):
    """A device line of one subcircuit of a netlist, joined over its continuation lines."""
    text = Path(netlist).read_text(errors="replace")
    inside = False
    logical = []
    for line in text.splitlines():
        if line.startswith("+") and logical:
            logical[-1] += " " + line[1:]
        else:
            logical.append(line)
    for line in logical:
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt" and len(words) > 1:
            inside = words[1].lower() == cell
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0].lower() == device:
            return re.split(r"\s\$", line, maxsplit=1)[0]
    raise BlockError(f"{netlist}: no device {device} in subcircuit {cell}")


def pair_devices(netlist):
    """The comparator's input pair and tail, renamed for a bench at the evaluation bias."""
    replacements = (
        ("xin_p", ["xpair_p", "dp", "gp", "tail", "0"]),
        ("xin_n", ["xpair_n", "dn", "gn", "tail", "0"]),
        ("xtail", ["xtail", "tail", "vdda", "0", "0"]),
    )
    lines = []
    for device, words in replacements:
        original = device_line(netlist, "comparator", device).split()
        if len(original) < 6:
            raise BlockError(f"comparator device {device} has too few words")
        lines.append(" ".join(words + original[5:]))
    return lines


def header_of_run(run_deck):
    """The corner, models and parameters that signoff wrote ahead of a deck's cells."""
    lines = []
    for line in Path(run_deck).read_text(errors="replace").splitlines():
        if line.strip().lower() == ".include cells.spice":
            return "\n".join(lines[1:]) + "\n"
        lines.append(line)
    raise BlockError(f"{run_deck}: no '.include cells.spice' line ends its header")


# Parameters

def filter_runs(folder, header, netlist, supply, full, gcen):
    """Gains, leaks, OTA poles and offsets of both integrators, with integrator1's noise where full is set."""

    # Fill the deck's includes and run it
    corner_includes(folder, header, netlist)
    write_include(folder, "gcen", *gcen_lines(gcen))
    if full:
        write_include(folder, "ac", "* AC from 1 Hz to 1 GHz, and integrator1's noise over the band", ".csparam ac_full=1")
    else:
        write_include(folder, "ac", "* AC at the fit frequencies only", ".csparam ac_full=0")
    figures = run_deck(folder, "filter", block_deck("filter"))

    # Check the balance point and take the DC transfers
    source = "block filter"
    expected = 1 if full else 0
    if need(figures, "ac_full", source) != expected:
        raise BlockError(f"{source}: ran with ac_full = {figures['ac_full']:g}, not {expected}")
    for name in ("residue1_v", "residue2_v"):
        if need(figures, name, source) > 0.05:
            raise BlockError(f"{source}: no balance point, {name} is {figures[name]:.3g} V")
    for name in ("cm1_shift_v", "cm2_shift_v"):
        if abs(need(figures, name, source)) > 0.1:
            raise BlockError(f"{source}: an output common mode is {figures[name]:.3g} V from vcm")
    dc_in1, dc_dac1 = need(figures, "dc_in1", source), need(figures, "dc_dac1", source)
    dc_dac2, dc_in2 = need(figures, "dc_dac2", source), need(figures, "dc_in2", source)
    dc_res1 = need(figures, "dc_res1", source)

    # Divide every transfer into y2 by the second servo's sensitivity, and the input path by y1
    folder = Path(folder)
    frequency, from_input = read_complex(folder / "ac_in.txt", ["v(y1p,y1n)", "v(y2p,y2n)"])
    _, from_dac1 = read_complex(folder / "ac_dac1.txt", ["v(y1p,y1n)"])
    _, from_dac2 = read_complex(folder / "ac_dac2.txt", ["v(y2p,y2n)", "v(fb)"])
    _, from_resonator = read_complex(folder / "ac_res.txt", ["v(y1p,y1n)"])
    loop = from_dac2["v(fb)"]
    responses = {
        "in1": (from_input["v(y1p,y1n)"], dc_in1),
        "dac1": (from_dac1["v(y1p,y1n)"], dc_dac1),
        "dac2": (from_dac2["v(y2p,y2n)"] / loop, dc_dac2),
        "resonator": (from_resonator["v(y1p,y1n)"], dc_res1),
        "y2": (from_input["v(y2p,y2n)"] / loop / from_input["v(y1p,y1n)"], dc_in2 / dc_in1),
    }

    # Take each OTA's pole from the integrator's signal path, and fit each DAC path with that pole
    k_in1, p_in1, pole_in1 = integrator_fit(frequency, *responses["in1"])
    k_y2, p_y2, pole_y2 = integrator_fit(frequency, *responses["y2"])
    k_dac1, p_dac1, lag_dac1 = path_gain(frequency, *responses["dac1"], pole_in1)
    k_dac2, p_dac2, lag_dac2 = path_gain(frequency, *responses["dac2"], pole_y2)
    resonator, lag_resonator = resonator_gain(frequency, *responses["resonator"], pole_in1)

    # The DAC paths set each leak, as the gain benches take it
    parameters = {
        "int1_input_per_s": abs(k_in1) * supply,
        "int1_dac_per_s": abs(k_dac1) * supply,
        "int1_leak_per_s": p_dac1,
        "int1_pole_hz": pole_in1,
        "int1_offset_fs": -need(figures, "input_balance_v", source) / supply,
        "int1_resonator_per_s": resonator,
        "int2_input_per_s": abs(k_y2),
        "int2_dac_per_s": abs(k_dac2) * supply,
        "int2_leak_per_s": p_dac2,
        "int2_pole_hz": pole_y2,
        "int2_offset_v": -need(figures, "dac2_balance_v", source) * dc_dac2 / (dc_in2 / dc_in1),
    }
    report = {
        "int1_dc_gain_db": 20 * math.log10(abs(dc_in1)),
        "int2_dc_gain_db": 20 * math.log10(abs(dc_in2 / dc_in1)),
        "int1_leak_input_path_per_s": p_in1,
        "int2_leak_input_path_per_s": p_y2,
        "c_ratio": abs(k_dac2) / abs(k_y2),
        "dac1_path_lag_deg": lag_dac1,
        "dac2_path_lag_deg": lag_dac2,
        "resonator_ratio": resonator / abs(k_dac1),
        "resonator_path_lag_deg": lag_resonator,
    }
    if full:
        noise_frequency, noise = read_real(folder / "noise1.txt", ["inoise_spectrum"])
        parameters["int1_noise_fs_rthz"] = band_density(noise_frequency, noise["inoise_spectrum"]) / supply
    return parameters, report


def edge_runs(folder, header, netlist, cells, supply):
    """DAC edges and levels, and the comparator's offset, from a short transient."""
    corner_includes(folder, header, netlist, cells)
    write_include(folder, "edge_stimulus", *edge_stimulus_lines())
    run_deck(folder, "edges", block_deck("edges"))
    time, columns = read_real(Path(folder) / "edges.txt", ["v(clk)", "v(d1p,d1n)", "v(diff)"])
    return edge_figures(time, columns["v(clk)"], columns["v(d1p,d1n)"], columns["v(diff)"], supply)


def noise_runs(folder, header, netlist, supply, dac_delay, gcen):
    """Integrator2's input-referred density and an estimate of the comparator's rms noise per decision."""
    corner_includes(folder, header, netlist)
    write_include(folder, "gcen", *gcen_lines(gcen))
    run_deck(folder, "int2_noise", block_deck("int2_noise"))
    frequency, noise = read_real(Path(folder) / "noise2.txt", ["inoise_spectrum"])
    int2 = band_density(frequency, noise["inoise_spectrum"])

    # The pair's white density over a bandwidth of 1/(2 t), where t is the time from sampling to the DAC edge,
    # by which every decision has been made
    write_include(folder, "comparator_pair", "* the comparator's input pair and tail, renamed for the evaluation bias",
                  *pair_devices(netlist))
    run_deck(folder, "comparator_noise", block_deck("comparator_noise"))
    frequency, noise = read_real(Path(folder) / "noise3.txt", ["inoise_spectrum"])
    density = float(np.median(noise["inoise_spectrum"]))
    if not density > 0:
        raise BlockError("the comparator's input pair gave no noise density")
    return {"int2_noise_v_rthz": int2, "comparator_noise_v": density * math.sqrt(1 / (2 * dac_delay))}


RETIMING_STAGES = 6
JITTER_TOP_HZ = 100e9


def stage_jitter(frequency, density, slope, supply, start=None):
    """rms timing noise (s) of one stage's edge from its output noise density (V/sqrt(Hz)) at its threshold.

    A stage that crosses its threshold at slope S takes t = supply / |S| over its edge, and gathers its noise current
    on its load for that time only. That is the output density integrated from 1 / (2 pi^2 t) upward, where the
    density falls as 1/f. start overrides that lower bound.
    """
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if not slope or not math.isfinite(slope):
        raise BlockError(f"edge slope {slope} V/s cannot time a stage")
    if frequency.ndim != 1 or frequency.shape != density.shape or len(frequency) < 2:
        raise BlockError("the stage noise spectrum is not one density per frequency")
    if np.any(np.diff(frequency) <= 0):
        raise BlockError("the stage noise spectrum's frequencies do not rise")
    if np.any(density < 0) or not np.all(np.isfinite(density)):
        raise BlockError("the stage noise spectrum has a negative or garbled density")
    low = 1 / (2 * math.pi ** 2 * supply / abs(slope)) if start is None else start
    if not frequency[0] <= low < frequency[-1]:
        raise BlockError(f"the stage noise spectrum from {frequency[0]:g} to {frequency[-1]:g} Hz misses {low:g} Hz")

    # Integrate the power from the lower bound
    inside = frequency > low
    band = np.concatenate([[low], frequency[inside]])
    squared = np.concatenate([[np.interp(low, frequency, density) ** 2], density[inside] ** 2])
    power = float(np.sum((squared[1:] + squared[:-1]) / 2 * np.diff(band)))
    return math.sqrt(power) / abs(slope)


def jitter_figures(stages, supply):
    """DAC edge jitter per edge from the retiming stages in power, with the static bound and the largest stage.

    stages holds (frequency, density, slope) per stage. The static bound integrates each stage's density over the
    whole band above BAND_HZ, as though the stage sat at its threshold.
    """
    if not stages:
        raise BlockError("no retiming stage to time")
    edge = [stage_jitter(*stage, supply) for stage in stages]
    static = [stage_jitter(*stage, supply, start=BAND_HZ) for stage in stages]
    largest = int(np.argmax(edge))
    return {"dac_jitter_s": math.sqrt(sum(value ** 2 for value in edge))}, {
        "dac_jitter_static_s": math.sqrt(sum(value ** 2 for value in static)),
        "jitter_largest_stage": largest + 1,
        "jitter_largest_stage_s": edge[largest],
    }


def jitter_runs(folder, supply):
    """Estimate the rms jitter of each DAC edge from .noise of the retiming delay chain at each stage's threshold."""
    source = "block jitter"
    figures = run_deck(folder, "jitter", block_deck("jitter"))
    stages = []
    for stage in range(1, RETIMING_STAGES + 1):
        threshold = need(figures, f"stage{stage}_threshold_v", source)
        if not 0.2 * supply < threshold < 0.8 * supply:
            raise BlockError(f"{source}: stage {stage} switches at {threshold:.3f} V, far from mid-supply")
        if abs(need(figures, f"stage{stage}_bias_offset_v", source)) > 1e-3:
            raise BlockError(f"{source}: stage {stage} is not held at its threshold for its noise")
        slope = need(figures, f"stage{stage}_slope_v_per_s", source)
        frequency, noise = read_real(Path(folder) / f"jitter_noise{stage}.txt", ["onoise_spectrum"])
        stages.append((frequency, noise["onoise_spectrum"], slope))
    return jitter_figures(stages, supply)


def signed_peak(highest, lowest):
    """The larger excursion of a disturbance with its sign. A tie goes to the positive one."""
    return highest if abs(highest) >= abs(lowest) else lowest


def kickback_figures(figures, pole_hz, source="block kickback"):
    """The y2 step per decision that, carried off by the second integrator's pole, has the kickback's area."""
    if need(figures, "kickback_decided", source) != 1:
        raise BlockError(f"{source}: the comparators did not decide high and low on their held inputs")
    if not pole_hz > 0:
        raise BlockError(f"the second integrator's pole {pole_hz} Hz is not positive")
    area = need(figures, "kickback_area_v_s", source)
    peak = signed_peak(need(figures, "kickback_max_v", source), need(figures, "kickback_min_v", source))
    return {"comparator_kickback_v": 2 * math.pi * pole_hz * area}, {
        "kickback_peak_v": peak,
        "kickback_next_edge_v": need(figures, "kickback_next_edge_v", source),
        "kickback_before_reset_v": need(figures, "kickback_before_reset_v", source),
    }


def kickback_runs(folder, pole_hz):
    """The comparator's kickback on y2, driven by integrator2 as in the modulator."""
    return kickback_figures(run_deck(folder, "kickback", block_deck("kickback")), pole_hz)


def retiming_runs(folder, header, netlist, cells, supply, pole_hz):
    """DAC edge jitter and comparator kickback, from the plain decks block_jitter.sp and block_kickback.sp."""
    corner_includes(folder, header, netlist, cells)
    parameters, report = jitter_runs(folder, supply)
    kick_parameters, kick_report = kickback_runs(folder, pole_hz)
    return parameters | kick_parameters, report | kick_report


def measure(folder, header, netlist, cells, supply, full, compensated=True):
    """The loop model's parameters at this corner: every one where full is set, else those of a DC transfer.

    With compensated unset, both transconductors are held off (gcen low) in the integrator runs.
    """
    gcen = "{vdd}" if compensated else "0"
    parameters, report = filter_runs(folder, header, netlist, supply, full, gcen)
    parameters |= {"clock_s": CLOCK_S, "supply_v": supply}
    parameters |= edge_runs(folder, header, netlist, cells, supply)
    if full:
        delay = min(parameters["dac_rise_s"], parameters["dac_fall_s"])
        parameters |= noise_runs(folder, header, netlist, supply, delay, gcen)
        retiming, retiming_report = retiming_runs(folder, header, netlist, cells, supply, parameters["int2_pole_hz"])
        parameters |= retiming
        report |= retiming_report
    return parameters, report


def netlist_source(netlist):
    """Whether integrator1 in a signoff netlist is its extracted layout or its schematic."""
    text = Path(netlist).read_text(errors="replace")
    if "* integrator1, extracted" in text:
        return "integrator1 extracted, the other blocks from their schematics"
    if ".subckt integrator1 " in text.lower():
        return "every block from its schematic"
    raise BlockError(f"{netlist}: holds no integrator1")


def write_parameters(path, parameters, full):
    lines = ["* loop model parameters from block runs at this corner" + ("" if full else ", DC transfer runs only")]
    lines += [f"{name} = {value:.9g}" for name, value in sorted(parameters.items())]
    Path(path).write_text("\n".join(lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m tonebit.blocks", description="block runs for the loop model")
    parser.add_argument("--out", required=True, help="parameters file to write")
    parser.add_argument("--dc", action="store_true", help="only the runs that a DC transfer depends on")
    parser.add_argument("--gmc-off", action="store_true", help="hold both transconductors off, for the sweeps")
    parser.add_argument("--header", help="corner header, if not $SIGNOFF_HEADER")
    parser.add_argument("--header-from-run", help="take the corner header from this signoff deck (run.sp)")
    arguments = parser.parse_args(argv)

    try:
        folder, netlist, vdd = (os.environ.get(f"SIGNOFF_{name}") for name in ("DIR", "NETLIST", "VDD"))
        if not folder or not netlist or not vdd:
            raise BlockError("SIGNOFF_DIR, SIGNOFF_NETLIST and SIGNOFF_VDD must be set, as signoff sets them")
        folder = Path(folder) / "blocks"
        folder.mkdir(parents=True, exist_ok=True)
        if arguments.header_from_run:
            header = folder / "header.spice"
            header.write_text(header_of_run(arguments.header_from_run))
        else:
            header = arguments.header or os.environ.get("SIGNOFF_HEADER")
            if not header or not Path(header).is_file():
                raise BlockError(f"no corner header: {header!r}")
        pdk = os.environ.get("PDK_ROOT")
        if not pdk:
            raise BlockError("PDK_ROOT is not set, so the kit's standard cells cannot be found")
        cells = Path(pdk) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
        if not cells.is_file():
            raise BlockError(f"{cells}: no such file")
        print(f"model parameters from block runs at this corner, {netlist_source(netlist)}", flush=True)
        parameters, report = measure(folder, Path(header).resolve(), Path(netlist).resolve(), cells, float(vdd), not arguments.dc,
                                     compensated=not arguments.gmc_off)
        write_parameters(arguments.out, parameters, not arguments.dc)
    except (BlockError, RecordError, ValueError, OSError) as error:
        sys.exit(f"error: {error}")

    for name, value in sorted(parameters.items()) + sorted(report.items()):
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
