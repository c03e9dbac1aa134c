"""Behavioural model of the tonebit loop."""

import argparse
import dataclasses
import math
import numbers
import sys
import time
from pathlib import Path

import numpy as np

from . import decimator, spectrum, words

SETTLE_PERIODS = 512
SINE_POINTS = 65536
SINE_AMPLITUDE = 0.5
TONE_HZ = 5 * spectrum.CLOCK_HZ / 4096
DC_LEVELS = (0.75, -0.75, 0.375, -0.375, 0.0)

# Floor for band powers, so that a bitstream with no tone or no noise in band still gives a figure
POWER_FLOOR = 1e-30

NOISE_CAVEAT = ("noise figures are estimates: the comparator's from .noise at its evaluation bias, "
                "because ngspice has no periodic noise analysis, and the integrators' from .noise at this corner")
NOISE_NOTE = "estimate: comparator from .noise at its evaluation bias (no periodic noise analysis), integrators from .noise"

UNITS = {
    "clock_s": "s",
    "supply_v": "V",
    "int1_input_per_s": "V/s per FS",
    "int1_dac_per_s": "V/s per FS",
    "int1_leak_per_s": "1/s",
    "int1_pole_hz": "Hz",
    "int1_offset_fs": "FS",
    "int1_resonator_per_s": "1/s",
    "int2_input_per_s": "1/s",
    "int2_dac_per_s": "V/s per FS",
    "int2_leak_per_s": "1/s",
    "int2_pole_hz": "Hz",
    "int2_offset_v": "V",
    "comparator_offset_v": "V",
    "dac_rise_s": "s",
    "dac_fall_s": "s",
    "dac_high_fs": "FS",
    "dac_low_fs": "FS",
    "int1_noise_fs_rthz": "FS/sqrt(Hz)",
    "int2_noise_v_rthz": "V/sqrt(Hz)",
    "comparator_noise_v": "V rms",
    "dac_jitter_s": "s rms",
    "comparator_kickback_v": "V",
}

# Added after the first parameter files were written, so a file without them reads them as 0
LATER_FIELDS = ("dac_jitter_s", "comparator_kickback_v")

# The edge jitter enters to first order in its size, which holds far below the clock period
JITTER_LIMIT = 0.01


class ModelError(ValueError):
    """Parameters or inputs that the model cannot use."""


@dataclasses.dataclass(frozen=True)
class Parameters:
    """Block parameters of one corner, in SI units, with FS the differential full scale."""

    clock_s: float
    supply_v: float
    int1_input_per_s: float
    int1_dac_per_s: float
    int1_leak_per_s: float
    int1_pole_hz: float
    int1_offset_fs: float
    int1_resonator_per_s: float
    int2_input_per_s: float
    int2_dac_per_s: float
    int2_leak_per_s: float
    int2_pole_hz: float
    int2_offset_v: float
    comparator_offset_v: float
    dac_rise_s: float
    dac_fall_s: float
    dac_high_fs: float
    dac_low_fs: float
    int1_noise_fs_rthz: float
    int2_noise_v_rthz: float
    comparator_noise_v: float
    dac_jitter_s: float = 0.0
    comparator_kickback_v: float = 0.0

    def __post_init__(self):
        for name in FIELDS:
            value = getattr(self, name)
            if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
                raise ModelError(f"{name} is {value!r}, not a finite number")
            object.__setattr__(self, name, float(value))

        positive = ("clock_s", "supply_v", "int1_input_per_s", "int1_dac_per_s", "int1_pole_hz",
                    "int2_input_per_s", "int2_dac_per_s", "int2_pole_hz")
        for name in positive:
            if getattr(self, name) <= 0:
                raise ModelError(f"{name} is {getattr(self, name):g}, but must be positive")
        for name in ("int1_noise_fs_rthz", "int2_noise_v_rthz", "comparator_noise_v", "dac_jitter_s"):
            if getattr(self, name) < 0:
                raise ModelError(f"{name} is {getattr(self, name):g}, but a noise figure cannot be negative")
        if self.dac_jitter_s >= JITTER_LIMIT * self.clock_s:
            raise ModelError(f"dac_jitter_s is {self.dac_jitter_s:g} s, not below {JITTER_LIMIT:g} of the clock period")
        if abs(self.comparator_kickback_v) >= self.supply_v:
            raise ModelError(f"comparator_kickback_v is {self.comparator_kickback_v:g} V, beyond the supply")
        for name in ("dac_rise_s", "dac_fall_s"):
            if not 0 <= getattr(self, name) < self.clock_s:
                raise ModelError(f"{name} is {getattr(self, name):g} s, outside the clock period of {self.clock_s:g} s")
        if self.dac_high_fs <= self.dac_low_fs:
            raise ModelError(f"dac_high_fs ({self.dac_high_fs:g}) must lie above dac_low_fs ({self.dac_low_fs:g})")


FIELDS = tuple(field.name for field in dataclasses.fields(Parameters))


def read_parameters(path):
    """Parameters from a file of `name = value` lines, in which '*' starts a comment line and '#' a comment."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path}: no such parameter file")

    values, lines = {}, {}
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        text = line.split("#", 1)[0].strip()
        if not text or text.startswith("*"):
            continue

        # Split and check one line
        name, equals, value = (part.strip() for part in text.partition("="))
        if not equals or not name or not value:
            raise ModelError(f"{path}:{number}: expected `name = value`, found {line.strip()!r}")
        if name not in FIELDS:
            raise ModelError(f"{path}:{number}: unknown parameter {name!r}")
        if name in values:
            raise ModelError(f"{path}:{number}: {name} is given again, first on line {lines[name]}")
        try:
            values[name] = float(value)
        except ValueError:
            raise ModelError(f"{path}:{number}: {name} is not a number: {value!r}") from None
        if not math.isfinite(values[name]):
            raise ModelError(f"{path}:{number}: {name} is not a finite number: {value!r}")
        lines[name] = number

    for name in LATER_FIELDS:
        if name not in values:
            print(f"model: {path} gives no {name}, which is read as 0", file=sys.stderr)
            values[name] = 0.0
    missing = [name for name in FIELDS if name not in values]
    if missing:
        raise ModelError(f"{path}: missing parameter{'s' if len(missing) > 1 else ''} {', '.join(missing)}")
    try:
        return Parameters(**values)
    except ModelError as error:
        raise ModelError(f"{path}: {error}") from None


def write_parameters(parameters, path, title="tonebit model parameters"):
    """Write parameters in the form read_parameters reads, with each value exact."""
    lines = [f"* {title}"]
    lines += [f"{name} = {getattr(parameters, name)!r}  # {UNITS[name]}" for name in FIELDS]
    Path(path).write_text("\n".join(lines) + "\n")


def expm(matrix):
    """Matrix exponential by scaling and squaring of a Taylor series."""
    matrix = np.asarray(matrix, dtype=float)
    norm = np.max(np.sum(np.abs(matrix), axis=1)) if matrix.size else 0.0
    squarings = max(0, int(np.ceil(np.log2(norm / 0.5)))) if norm > 0.5 else 0
    scaled = matrix / 2.0 ** squarings

    # Sum the series to well below double precision for a norm of 0.5
    result = np.eye(len(matrix))
    term = np.eye(len(matrix))
    for order in range(1, 20):
        term = term @ scaled / order
        result = result + term

    for _ in range(squarings):
        result = result @ result
    return result


def continuous(parameters):
    """State matrix A and input matrix B of dx/dt = A x + B (u, e2, v).

    The state is (x1, y1, x2, y2): each integrator's own node x and its OTA's output y one pole
    later. u is the input in FS with the first integrator's offset and noise, e2 the offset and
    noise at the second integrator's input in V, and v the DAC level in FS. The resonator feeds
    y2 back into x1 with the DAC's sign, so that a positive r closes a local loop of negative
    feedback that resonates at sqrt(r b_y).
    """
    p = parameters
    omega1 = 2 * np.pi * p.int1_pole_hz
    omega2 = 2 * np.pi * p.int2_pole_hz
    state = np.array([
        [-p.int1_leak_per_s, 0.0, 0.0, -p.int1_resonator_per_s],
        [omega1, -omega1, 0.0, 0.0],
        [0.0, p.int2_input_per_s, -p.int2_leak_per_s, 0.0],
        [0.0, 0.0, omega2, -omega2],
    ])
    inputs = np.array([
        [p.int1_input_per_s, 0.0, -p.int1_dac_per_s],
        [0.0, 0.0, 0.0],
        [0.0, p.int2_input_per_s, -p.int2_dac_per_s],
        [0.0, 0.0, 0.0],
    ])
    return state, inputs


def segment(state, inputs, duration):
    """Transition F and input matrix G over duration with the inputs held, x' = F x + G w."""
    size, count = inputs.shape
    augmented = np.zeros((size + count, size + count))
    augmented[:size, :size] = state
    augmented[:size, size:] = inputs
    exponential = expm(augmented * duration)
    return exponential[:size, :size], exponential[:size, size:]


HELD_LOW, HELD_HIGH, RISING, FALLING = range(4)


@dataclasses.dataclass(frozen=True)
class Period:
    """One clock period: x' = transition x + drive (u, e2) + feedback[pattern] + late[pattern] dt + kick b.

    dt is the DAC edge's jitter and b the decision, +1 or -1.
    """

    transition: np.ndarray
    drive: np.ndarray
    feedback: np.ndarray
    late: np.ndarray
    kick: np.ndarray


def discretise(parameters):
    """Exact transition over one period for each DAC pattern: no edge (low or high), rising, falling."""
    p = parameters
    state, inputs = continuous(p)
    transition, held = segment(state, inputs, p.clock_s)

    def edge(delay, before, after):
        early_transition, early = segment(state, inputs, delay)
        late_transition, late = segment(state, inputs, p.clock_s - delay)
        return late_transition @ early[:, 2] * before + late[:, 2] * after

    # An edge dt late holds the old level dt longer, which the rest of the period carries on
    def lateness(delay, before, after):
        late_transition, _ = segment(state, inputs, p.clock_s - delay)
        return late_transition @ inputs[:, 2] * (before - after)

    feedback = np.array([
        held[:, 2] * p.dac_low_fs,
        held[:, 2] * p.dac_high_fs,
        edge(p.dac_rise_s, p.dac_low_fs, p.dac_high_fs),
        edge(p.dac_fall_s, p.dac_high_fs, p.dac_low_fs),
    ])
    late = np.array([
        np.zeros(4),
        np.zeros(4),
        lateness(p.dac_rise_s, p.dac_low_fs, p.dac_high_fs),
        lateness(p.dac_fall_s, p.dac_high_fs, p.dac_low_fs),
    ])
    return Period(transition, held[:, :2], feedback, late, transition[:, 3] * p.comparator_kickback_v)


def noise_sequences(parameters, count, seed):
    """Per-period noise of integrator 1 (FS, at u), integrator 2 (V, at y1) and the comparator (V).

    White noise of one-sided density S held over a period Ts has variance S / (2 Ts), so each
    integrator's sequence carries its parameter as its in-band density.
    """
    p = parameters
    generator = np.random.default_rng(seed)
    first = generator.standard_normal(count) * p.int1_noise_fs_rthz / math.sqrt(2 * p.clock_s)
    second = generator.standard_normal(count) * p.int2_noise_v_rthz / math.sqrt(2 * p.clock_s)
    comparator = generator.standard_normal(count) * p.comparator_noise_v
    return first, second, comparator


def jitter_sequence(parameters, count, seed):
    """Per-period DAC edge jitter (s), drawn after the other noise of the seed, which it leaves as it was."""
    generator = np.random.default_rng(seed)
    generator.standard_normal(3 * count)
    return generator.standard_normal(count) * parameters.dac_jitter_s


def _inputs(inputs):
    values = np.asarray(inputs, dtype=float)
    if values.ndim != 1 or values.size == 0:
        raise ModelError(f"the input must be a sequence of one value per clock period, not shape {values.shape}")
    if not np.all(np.isfinite(values)):
        raise ModelError("the input holds a value that is not a finite number")
    return values


def _start(state):
    if state is None:
        return np.zeros(4)
    start = np.array(state, dtype=float)
    if start.shape != (4,) or not np.all(np.isfinite(start)):
        raise ModelError(f"the initial state must be four finite numbers (x1, y1, x2, y2), not {state!r}")
    return start


def simulate(parameters, inputs, seed, noise=True, state=None, first_level=None):
    """Bits (+1 or -1) of the loop for an input u in FS held over each clock period.

    The comparator decides at the start of each period, and the DAC takes the new level at
    the rising or falling edge delay into it. The integrators start at state (x1, y1, x2, y2),
    zero by default as after reset. first_level is the DAC level ("high" or "low") before the
    first decision. By default it is the comparator's noiseless decision on the initial
    state, as during reset. Every state is clipped to the supply at the end of each period.
    """
    p = parameters
    values = _inputs(inputs)
    count = len(values)
    x = _start(state)
    period = discretise(p)

    # Draw the noise, or none
    if noise:
        first, second, comparator = noise_sequences(p, count, seed)
        jitter = jitter_sequence(p, count, seed)
    else:
        first = second = comparator = jitter = np.zeros(count)
    drive = np.column_stack([values + p.int1_offset_fs + first, p.int2_offset_v + second]) @ period.drive.T
    threshold = comparator + p.comparator_offset_v

    # Start the DAC
    if first_level is None:
        was_high = bool(x[3] + p.comparator_offset_v >= 0)
    elif first_level in ("high", "low"):
        was_high = first_level == "high"
    else:
        raise ModelError(f"first_level is {first_level!r}, not 'high' or 'low'")

    # Run the loop
    bits = np.empty(count)
    transition, feedback, supply = period.transition, period.feedback, p.supply_v
    late, kick = period.late, period.kick
    for n in range(count):
        high = bool(x[3] + threshold[n] >= 0)
        if high == was_high:
            pattern = HELD_HIGH if high else HELD_LOW
        else:
            pattern = RISING if high else FALLING
        x = transition @ x + drive[n] + feedback[pattern] + late[pattern] * jitter[n] + (kick if high else -kick)
        if x.max() > supply or x.min() < -supply:
            np.clip(x, -supply, supply, out=x)
        bits[n] = 1.0 if high else -1.0
        was_high = high
    return bits


def respond(parameters, inputs, levels, state=None, second_inputs=None):
    """States (x1, y1, x2, y2) at the end of each period, open loop, for given DAC levels.

    levels holds "high" or "low" (or True and False) per period, and the DAC moves to each
    at its edge delay into the period, starting from levels[0]. second_inputs is e2 in V per
    period (offset and noise at the second integrator), zero by default. Each level is the
    decision at the start of its period, which kicks y2 back by comparator_kickback_v. No
    jitter and no clipping apply.
    """
    p = parameters
    values = _inputs(inputs)
    unknown = [level for level in levels if level not in ("high", "low", True, False)]
    if unknown:
        raise ModelError(f"DAC level {unknown[0]!r} is not 'high' or 'low'")
    high = np.array([level in ("high", True) for level in levels])
    if len(high) != len(values):
        raise ModelError(f"{len(values)} input values for {len(high)} DAC levels")
    extra = np.zeros(len(values)) if second_inputs is None else _inputs(second_inputs)
    period = discretise(p)
    drive = np.column_stack([values, extra]) @ period.drive.T

    x = _start(state)
    states = np.empty((len(values), 4))
    was_high = high[0]
    for n, now_high in enumerate(high):
        if now_high == was_high:
            pattern = HELD_HIGH if now_high else HELD_LOW
        else:
            pattern = RISING if now_high else FALLING
        x = period.transition @ x + drive[n] + period.feedback[pattern] + (period.kick if now_high else -period.kick)
        states[n] = x
        was_high = now_high
    return states


def tone_bin(points):
    """The odd bin nearest the sine bench's tone, coherent in points."""
    return int(round(TONE_HZ * points / spectrum.CLOCK_HZ)) | 1


def sine_input(amplitude, tone, points, settle=SETTLE_PERIODS):
    """A coherent sine of amplitude (FS) at bin tone of points, preceded by settle periods."""
    n = np.arange(settle + points)
    return amplitude * np.sin(2 * np.pi * tone * n / points)


@dataclasses.dataclass(frozen=True)
class Band:
    """Signal and in-band noise and distortion power of a bitstream, full scale sine = 0.5."""

    sndr_db: float
    signal_dbfs: float
    signal: float
    noise: float


def band(bits, tone):
    """SNDR of a bitstream by tonebit.spectrum, with band powers floored for a collapsed loop."""
    try:
        result = spectrum.sndr(bits, tone_bin=tone)
        signal = 0.5 * 10 ** (result.signal_dbfs / 10)
        return Band(result.sndr_db, result.signal_dbfs, signal, signal / 10 ** (result.sndr_db / 10))
    except ValueError:
        # Floor the powers of a bitstream that has no tone or no noise left in band
        powers = spectrum.band_powers(bits, tone_bin=tone)
        signal = max(powers.signal, POWER_FLOOR)
        noise = max(powers.noise, POWER_FLOOR)
        return Band(float(10 * np.log10(signal / noise)), float(10 * np.log10(signal / 0.5)), signal, noise)


@dataclasses.dataclass(frozen=True)
class Sine:
    sndr_db: float
    sqnr_db: float
    noise_snr_db: float
    noise_resolved: bool
    signal_dbfs: float
    amplitude_fs: float
    tone_bin: int
    points: int
    transitions: float


def sine_record(points, tone=None, amplitude=SINE_AMPLITUDE):
    """The tone bin of a sine record, after failing on a record that the spectrum cannot judge."""
    if points < 1024:
        raise ModelError(f"a sine needs at least 1024 points, not {points}")
    tone = tone_bin(points) if tone is None else int(tone)
    if not 2 <= tone <= spectrum.BAND_HZ * points / spectrum.CLOCK_HZ:
        raise ModelError(f"tone bin {tone} lies outside the band of {points} points")
    if not 0 < amplitude <= 1:
        raise ModelError(f"sine amplitude {amplitude:g} FS must lie above 0 and at most 1")
    return tone


def measure_sine(parameters, seed, amplitude=SINE_AMPLITUDE, points=SINE_POINTS, tone=None, settle=SETTLE_PERIODS):
    """SNDR with noise, SQNR without, and the SNR of the noise alone, for a coherent sine.

    Both runs take the same tone and start. The noise alone is the in-band noise and
    distortion power with noise less that without it. The loop is chaotic, so the two runs'
    quantization noise differs by its own scatter, a few per cent in power for 65,536 points.
    When the difference is not positive, the noise lies below that scatter, and noise_snr_db
    is reported as sqnr_db, a lower bound, with noise_resolved False. A collapsed loop gives a
    very low SNDR rather than an error.
    """
    tone = sine_record(points, tone, amplitude)
    inputs = sine_input(amplitude, tone, points, settle)

    # Run with and without noise
    noisy_bits = simulate(parameters, inputs, seed, noise=True)[settle:]
    noisy = band(noisy_bits, tone)
    quiet = band(simulate(parameters, inputs, seed, noise=False)[settle:], tone)

    # Separate the noise from the quantization noise
    excess = noisy.noise - quiet.noise
    if excess > 0:
        noise_snr_db, resolved = float(10 * np.log10(noisy.signal / excess)), True
    else:
        noise_snr_db, resolved = quiet.sndr_db, False
    transitions = float(np.mean(noisy_bits[1:] != noisy_bits[:-1]))
    return Sine(noisy.sndr_db, quiet.sndr_db, noise_snr_db, resolved, noisy.signal_dbfs, amplitude, tone, points,
                transitions)


def jitter_snr_db(parameters, signal_dbfs, transitions):
    """The tone over the in-band noise that the DAC edge jitter alone adds, from its size and the edges' rate.

    An edge dt late adds (high - low) dt / Ts to the first DAC's mean over its period, which the loop passes to
    the bitstream as an input error would. The error is white, so its in-band share is 2 Ts times the band.
    """
    p = parameters
    if p.dac_jitter_s == 0 or transitions == 0:
        return math.inf
    variance = transitions * ((p.dac_high_fs - p.dac_low_fs) * p.dac_jitter_s / p.clock_s) ** 2
    noise = variance * 2 * p.clock_s * spectrum.BAND_HZ
    return 10 * math.log10(0.5 * 10 ** (signal_dbfs / 10) / noise)


def sine_sndr(parameters, seed, points=SINE_POINTS, tone=None, settle=SETTLE_PERIODS, amplitude=SINE_AMPLITUDE):
    """SNDR with noise of a coherent sine, the run alone that the specification's row judges."""
    tone = sine_record(points, tone, amplitude)
    inputs = sine_input(amplitude, tone, points, settle)
    return band(simulate(parameters, inputs, seed, noise=True)[settle:], tone).sndr_db


def without_retiming_terms(parameters):
    """The same parameters without DAC edge jitter and comparator kickback."""
    return dataclasses.replace(parameters, dac_jitter_s=0.0, comparator_kickback_v=0.0)


def logic_bits(bits, first_level):
    """The bitstream that tonebit_dig samples at edges 1, 2, ... after pd fell, as 1 and 0.

    The loop leaves reset at edge 48 with its first decision, and the logic samples at each
    edge the decision retimed after the edge before, so decision n arrives at edge 49 + n.
    During reset the comparator repeats the level it holds, first_level.
    """
    held = [1 if first_level == "high" else 0] * decimator.RESET_CYCLES
    return held + [1 if bit > 0 else 0 for bit in bits]


def dc_word(parameters, level, seed, noise=True):
    """The model's first settled sinc3 word after wake-up at a DC input, as a fraction of full scale."""
    if not -1 <= level <= 1:
        raise ModelError(f"DC level {level:g} FS lies outside full scale")
    periods = decimator.FIRST_SETTLED_CYCLE - decimator.RESET_CYCLES
    first_level = "high" if parameters.comparator_offset_v >= 0 else "low"
    bits = simulate(parameters, np.full(periods, float(level)), seed, noise, first_level=first_level)
    return decimator.first_settled_word(logic_bits(bits, first_level))


def int1_dc_gain_db(parameters):
    """The first integrator's DC gain, (G / C) / p1 with G / C = (a_in + a_dac) / supply."""
    p = parameters
    if p.int1_leak_per_s <= 0:
        return math.inf
    return 20 * math.log10((p.int1_input_per_s + p.int1_dac_per_s) / (p.supply_v * p.int1_leak_per_s))


def leak_for_gain(parameters, gain_db):
    """int1_leak_per_s that gives the first integrator gain_db of DC gain."""
    p = parameters
    return (p.int1_input_per_s + p.int1_dac_per_s) / (p.supply_v * 10 ** (gain_db / 20))


def resonator_ratio(parameters):
    """g, the resonator's gain into the first integrator over the first DAC's, both per volt."""
    p = parameters
    return p.int1_resonator_per_s * p.supply_v / p.int1_dac_per_s


def resonator_for_ratio(parameters, ratio):
    """int1_resonator_per_s that gives the resonator a gain of ratio times the first DAC's."""
    p = parameters
    return ratio * p.int1_dac_per_s / p.supply_v


def zero_hz(parameters):
    """Frequency of the noise-transfer zero that the resonator sets, sqrt(r b_y) / (2 pi).

    A resonator of the wrong sign gives no zero, and fails here.
    """
    p = parameters
    if p.int1_resonator_per_s <= 0:
        raise ModelError(f"int1_resonator_per_s is {p.int1_resonator_per_s:g}, so the resonator sets no zero")
    return math.sqrt(p.int1_resonator_per_s * p.int2_input_per_s) / (2 * math.pi)


def edge_difference_ps(parameters):
    """How far apart the DAC's rising and falling edges lie, in ps, whichever comes first."""
    return abs(parameters.dac_rise_s - parameters.dac_fall_s) * 1e12


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m tonebit.model", description="tonebit loop model")
    parser.add_argument("parameters", help="parameter file of `name = value` lines")
    parser.add_argument("--sine", action="store_true", help="SNDR, SQNR and noise SNR of a -6 dBFS sine")
    parser.add_argument("--levels", type=float, nargs="+", metavar="L", help="first settled sinc3 word at each DC level (FS)")
    parser.add_argument("--seed", type=int, default=1, help="noise seed (default 1)")
    parser.add_argument("--points", type=int, default=SINE_POINTS, help=f"FFT length (default {SINE_POINTS})")
    arguments = parser.parse_args(argv)
    if not arguments.sine and not arguments.levels:
        parser.error("give --sine, --levels or both")

    try:
        parameters = read_parameters(arguments.parameters)
        print(f"model: parameters from {arguments.parameters}", file=sys.stderr)
        figures = [("dac_edge_difference_ps", f"{edge_difference_ps(parameters):.2f}")]

        # Measure the sine
        if arguments.sine:
            print(f"model: sine of {arguments.points} points after {SETTLE_PERIODS} periods, with and without noise",
                  file=sys.stderr)
            start = time.perf_counter()
            result = measure_sine(parameters, arguments.seed, points=arguments.points)
            bare_db = sine_sndr(without_retiming_terms(parameters), arguments.seed, points=arguments.points)
            print(f"model: sine took {time.perf_counter() - start:.1f} s", file=sys.stderr)
            if not result.noise_resolved:
                print("model: the noise is not resolved against the quantization noise, so noise_snr_db is sqnr_db "
                      "as a lower bound", file=sys.stderr)
            figures += [
                ("input_amplitude_fs", f"{result.amplitude_fs:g}"),
                ("input_dbfs", f"{20 * math.log10(result.amplitude_fs):.3f}"),
                ("signal_dbfs", f"{result.signal_dbfs:.3f}"),
                ("tone_bin", f"{result.tone_bin}"),
                ("points", f"{result.points}"),
                ("sqnr_db", f"{result.sqnr_db:.3f}"),
                ("#", NOISE_CAVEAT),
                ("sndr_db", f"{result.sndr_db:.3f}"),
                ("noise_snr_db", f"{result.noise_snr_db:.3f}"),
                ("noise_resolved", f"{int(result.noise_resolved)}"),
                ("#", f"the same seed without DAC edge jitter ({parameters.dac_jitter_s:.3g} s rms) "
                      f"and comparator kickback ({parameters.comparator_kickback_v:.3g} V), both estimates"),
                ("sndr_no_jitter_kickback_db", f"{bare_db:.3f}"),
                ("jitter_kickback_cost_db", f"{bare_db - result.sndr_db:.3f}"),
                ("dac_transitions", f"{result.transitions:.4f}"),
            ]
            jitter_db = jitter_snr_db(parameters, result.signal_dbfs, result.transitions)
            if math.isfinite(jitter_db):
                figures.append(("jitter_snr_db", f"{jitter_db:.2f}"))

        # Measure the DC words
        if arguments.levels:
            print(f"model: first settled word from reset at {len(arguments.levels)} DC levels, with noise",
                  file=sys.stderr)
            figures.append(("#", f"words with noise, whose {NOISE_CAVEAT}"))
            cases = []
            for index, level in enumerate(arguments.levels, 1):
                word = dc_word(parameters, level, arguments.seed + index)
                cases.append(([word], level))
                figures += [(f"level_{index}", f"{level:g}"), (f"word_{index}", f"{word:.6f}"),
                            (f"error_{index}_pct", f"{words.worst_error_pct([word], level):.4f}")]
            worst, worst_level = words.worst_over_levels(cases)
            figures += [("error_pct", f"{worst:.4f}"), ("worst_level", f"{worst_level:g}")]
    except ModelError as error:
        sys.exit(f"error: {error}")

    for name, value in figures:
        print(f"# {value}" if name == "#" else f"{name} = {value}")


if __name__ == "__main__":
    main()
