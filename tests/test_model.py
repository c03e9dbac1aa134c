"""Tests of the loop model and the sinc3 mirror."""

import dataclasses
import math
import random
from pathlib import Path

import numpy as np
import pytest

from tonebit import decimator, model, spectrum

CASES = Path(__file__).parent / "cases"
CLOCK_S = 31.25e-9
FULL_SCALE_V = 1.8


def nominal(**changes):
    """Synthetic typical parameters from the nominal resistors and capacitors."""
    values = dict(
        clock_s=CLOCK_S, supply_v=FULL_SCALE_V,
        int1_input_per_s=FULL_SCALE_V / (104e3 * 1.8e-12), int1_dac_per_s=FULL_SCALE_V / (104e3 * 1.8e-12),
        int1_leak_per_s=(2 / 104e3) / (10 ** (47 / 20) * 1.8e-12), int1_pole_hz=100e6, int1_offset_fs=2e-4,
        int1_resonator_per_s=0.023 / (104e3 * 1.8e-12),
        int2_input_per_s=1 / (125e3 * 1e-12), int2_dac_per_s=FULL_SCALE_V / (354e3 * 1e-12),
        int2_leak_per_s=(1 / 125e3 + 1 / 354e3) / (10 ** (45 / 20) * 1e-12), int2_pole_hz=120e6, int2_offset_v=1e-3,
        comparator_offset_v=2e-3, dac_rise_s=2.0e-9, dac_fall_s=2.03e-9, dac_high_fs=1.0005, dac_low_fs=-0.9995,
        int1_noise_fs_rthz=60e-6 / FULL_SCALE_V / math.sqrt(250e3), int2_noise_v_rthz=100e-9,
        comparator_noise_v=0.3e-3,
    )
    values.update(changes)
    return model.Parameters(**values)


def ideal(**changes):
    """No leak, no second pole, no delay, no offset, no noise, no resonator, c = 0.35."""
    values = dict(
        int1_resonator_per_s=0.0, int1_leak_per_s=0.0, int2_leak_per_s=0.0, int1_pole_hz=1e12, int2_pole_hz=1e12,
        dac_rise_s=0.0, dac_fall_s=0.0, dac_high_fs=1.0, dac_low_fs=-1.0,
        int1_offset_fs=0.0, int2_offset_v=0.0, comparator_offset_v=0.0,
        int1_noise_fs_rthz=0.0, int2_noise_v_rthz=0.0, comparator_noise_v=0.0,
    )
    values.update(changes)
    return nominal(**values)


def band_density(samples, tone):
    """One-sided in-band density of everything but the tone's lobe."""
    powers = spectrum.band_powers(samples, tone_bin=tone)
    return powers.noise / ((powers.band_bins - 2 * spectrum.LOBE_BINS - 1) * spectrum.CLOCK_HZ / len(samples))


# Matrix exponential

def test_expm_of_a_rotation():
    angle = 7.3
    expected = [[math.cos(angle), -math.sin(angle)], [math.sin(angle), math.cos(angle)]]
    assert np.allclose(model.expm([[0.0, -angle], [angle, 0.0]]), expected, rtol=0, atol=1e-12)


def test_expm_of_a_jordan_block():
    rate, time = -3.0, 2.5
    expected = math.exp(rate * time) * np.array([[1.0, time], [0.0, 1.0]])
    assert np.allclose(model.expm(np.array([[rate, 1.0], [0.0, rate]]) * time), expected, rtol=1e-12, atol=0)


def test_expm_of_a_stiff_diagonal():
    rates = np.array([-20.0, -0.01, 0.3])
    assert np.allclose(np.diag(model.expm(np.diag(rates))), np.exp(rates), rtol=1e-12, atol=1e-20)


# Exact integration

def test_leaky_integrator_step_response():
    parameters = ideal(int1_leak_per_s=2e6, int1_pole_hz=20e6)
    states = model.respond(parameters, np.full(40, 0.5), ["low"] * 40)

    # Drive with 0.5 FS against a DAC held at -1 FS, from zero
    drive = 0.5 * parameters.int1_input_per_s + parameters.int1_dac_per_s
    leak, omega = parameters.int1_leak_per_s, 2 * math.pi * parameters.int1_pole_hz
    time = CLOCK_S * np.arange(1, 41)
    node = drive / leak * (1 - np.exp(-leak * time))
    output = drive / leak * (1 - (omega * np.exp(-leak * time) - leak * np.exp(-omega * time)) / (omega - leak))
    assert np.allclose(states[:, 0], node, rtol=1e-6, atol=0)
    assert np.allclose(states[:, 1], output, rtol=1e-6, atol=0)


def test_second_integrator_ramps_at_its_input_rate():
    # Balance the first integrator's input against its DAC, so that y1 stays at zero.
    parameters = ideal()
    state = model.respond(parameters, [1.0], ["high"], second_inputs=[0.01])[0]
    expected = (parameters.int2_input_per_s * 0.01 - parameters.int2_dac_per_s) * CLOCK_S
    assert state[2] == pytest.approx(expected, rel=1e-9)


def fundamental(sequence, periods):
    """Complex amplitude at one cycle per `periods` samples, over whole cycles."""
    n = np.arange(len(sequence))
    return np.sum(sequence * np.exp(-2j * np.pi * n / periods))


def test_second_pole_phase():
    # Compare the OTA output with its own integrator node, 5 MHz pole, 500 kHz sine, the DAC balanced.
    parameters = ideal(int1_pole_hz=5e6)
    periods = 64
    inputs = 1 + 0.2 * np.sin(2 * np.pi * np.arange(periods * 20) / periods)
    states = model.respond(parameters, inputs, ["high"] * len(inputs))[periods * 4:]
    ratio = fundamental(states[:, 1], periods) / fundamental(states[:, 0], periods)
    frequency = 1 / (periods * CLOCK_S)
    assert math.degrees(np.angle(ratio)) == pytest.approx(-math.degrees(math.atan(frequency / 5e6)), abs=0.01)
    assert abs(ratio) == pytest.approx(1 / math.hypot(1, frequency / 5e6), rel=2e-3)


def test_dac_edge_delay_is_a_phase_lag():
    # Delay both edges of a square wave by 10 ns, whose 500 kHz fundamental then lags by 1.8 deg.
    periods = 64
    levels = (["high"] * 32 + ["low"] * 32) * 8
    phases = []
    for delay in (0.0, 10e-9):
        parameters = ideal(dac_rise_s=delay, dac_fall_s=delay)
        states = model.respond(parameters, np.zeros(len(levels)), levels)[periods * 2:]
        phases.append(np.angle(fundamental(states[:, 0], periods)))
    lag = math.degrees(phases[0] - phases[1])
    assert lag == pytest.approx(360 * 10e-9 / (periods * CLOCK_S), rel=0.01)


@pytest.mark.parametrize("rise_s, fall_s, sign", [(0.0, 0.3125e-9, -1), (0.3125e-9, 0.0, 1)])
def test_unequal_edges_move_the_dc_word(rise_s, fall_s, sign):
    # A later fall lengthens every high pulse, so the loop answers with fewer ones, and the other way round.
    parameters = ideal(dac_rise_s=rise_s, dac_fall_s=fall_s)
    word = model.dc_word(parameters, 0.0, 1, noise=False)
    assert sign * word == pytest.approx(0.0073, abs=0.0015)


@pytest.mark.parametrize("gain_db", [30, 47])
def test_leak_sets_the_dc_gain(gain_db):
    # With p2 = 0 the averages obey a_in u = a_dac v + p1 y1 and b_y y1 = b_dac v.
    parameters = ideal()
    parameters = dataclasses.replace(parameters, int1_leak_per_s=model.leak_for_gain(parameters, gain_db))
    assert model.int1_dc_gain_db(parameters) == pytest.approx(gain_db)
    bits = model.simulate(parameters, np.full(65536, 0.75), 1, noise=False)
    p = parameters
    expected = p.int1_input_per_s * 0.75 / (p.int1_dac_per_s + p.int1_leak_per_s * p.int2_dac_per_s / p.int2_input_per_s)
    assert np.mean(bits) == pytest.approx(expected, abs=1e-4)


def test_supply_clips_the_states():
    parameters = ideal(int2_dac_per_s=0.0035 * FULL_SCALE_V / 125e-9)
    bits = model.simulate(parameters, np.full(2000, 0.9), 1, noise=False)
    assert set(np.unique(bits)) == {-1.0, 1.0}
    states = model.respond(parameters, np.full(200, 0.9), ["low"] * 200)
    assert np.max(np.abs(states)) > parameters.supply_v


# Noise

def test_noise_sequences_carry_their_densities():
    parameters = nominal(int1_noise_fs_rthz=2e-6, int2_noise_v_rthz=3e-7, comparator_noise_v=1e-3)
    points = 2 ** 20
    first, second, comparator = model.noise_sequences(parameters, points, 7)
    tone = model.tone_bin(points)
    marker = 0.5 * np.sin(2 * np.pi * tone * np.arange(points) / points)
    assert band_density(first + marker, tone) == pytest.approx(2e-6 ** 2, rel=0.05)
    assert band_density(second + marker, tone) == pytest.approx(3e-7 ** 2, rel=0.05)
    assert np.std(comparator) == pytest.approx(1e-3, rel=0.01)


def test_first_integrator_noise_reaches_the_bitstream():
    # Inject noise 45 dB below the tone, well above the ideal loop's quantization noise.
    density = math.sqrt(0.125 / 10 ** 4.5 / 250e3)
    parameters = ideal(int1_noise_fs_rthz=density)
    points = 2 ** 18
    tone = model.tone_bin(points)
    bits = model.simulate(parameters, model.sine_input(0.5, tone, points), 1)[model.SETTLE_PERIODS:]
    assert band_density(bits, tone) == pytest.approx(density ** 2, rel=0.10)


def test_same_seed_same_bits():
    parameters = nominal()
    inputs = model.sine_input(0.5, 3, 1024)
    assert np.array_equal(model.simulate(parameters, inputs, 4), model.simulate(parameters, inputs, 4))
    assert not np.array_equal(model.simulate(parameters, inputs, 4), model.simulate(parameters, inputs, 5))


# Sine

def test_ideal_loop_sqnr():
    result = model.measure_sine(ideal(), 1)
    print(f"ideal loop, c = 0.35, no delay: SQNR {result.sqnr_db:.1f} dB")
    assert 66 <= result.sqnr_db <= 74
    assert result.signal_dbfs == pytest.approx(-6.02, abs=0.1)
    assert result.noise_resolved is False
    assert result.noise_snr_db == result.sqnr_db


def test_typical_loop_with_noise():
    result = model.measure_sine(nominal(), 1, points=16384)
    print(f"synthetic typical: SNDR {result.sndr_db:.1f} dB, SQNR {result.sqnr_db:.1f} dB")
    assert 60 <= result.sndr_db <= 72
    assert result.sndr_db < result.sqnr_db + 1


def test_second_dac_ten_times_weaker_collapses():
    parameters = nominal()
    weak = dataclasses.replace(parameters, int2_dac_per_s=parameters.int2_dac_per_s / 10)
    result = model.measure_sine(weak, 1, points=16384)
    print(f"c = 0.035: SNDR {result.sndr_db:.1f} dB")
    assert result.sndr_db < 45


# Resonator

def test_resonator_zero_of_the_nominal_set():
    # r = 0.023 / (104 kOhm * 1.8 pF) = 1.2286e5 1/s and b_y = 8e6 1/s give sqrt(r b_y) / (2 pi) = 157.8 kHz
    parameters = nominal()
    assert model.zero_hz(parameters) == pytest.approx(157.79e3, rel=1e-3)
    assert model.resonator_ratio(parameters) == pytest.approx(0.023, rel=1e-9)


def test_resonator_ratio_round_trip():
    parameters = nominal()
    for ratio in (0.01, 0.031):
        changed = dataclasses.replace(parameters, int1_resonator_per_s=model.resonator_for_ratio(parameters, ratio))
        assert model.resonator_ratio(changed) == pytest.approx(ratio, rel=1e-12)


def free_ring(resonator_per_s, periods=400):
    """Open-loop states from y2 = 0.1 V with no input and a DAC of almost no weight."""
    parameters = ideal(int1_resonator_per_s=resonator_per_s, dac_high_fs=1e-12, dac_low_fs=-1e-12)
    states = model.respond(parameters, np.zeros(periods), ["low"] * periods, state=(0.0, 0.0, 0.1, 0.1))
    return parameters, CLOCK_S * np.arange(1, periods + 1), states


def test_resonator_rings_at_its_zero():
    print("resonator: free ring from y2 = 0.1 V at g = 0.023")
    parameters, time, states = free_ring(0.023 / (104e3 * 1.8e-12))
    omega = 2 * math.pi * 157.79e3
    assert np.max(np.abs(states[:, 3] - 0.1 * np.cos(omega * time))) < 1e-3
    # y1 leads y2 by a quarter turn with a negative sign, so the local loop is negative feedback
    assert np.max(np.abs(states[:, 0] + 0.1 * omega / parameters.int2_input_per_s * np.sin(omega * time))) < 1e-4


def test_resonator_of_the_wrong_sign_grows_and_sets_no_zero():
    parameters, _, states = free_ring(-0.023 / (104e3 * 1.8e-12))
    assert states[-1, 3] > 1.0
    with pytest.raises(model.ModelError, match="no zero"):
        model.zero_hz(parameters)


def test_resonator_raises_the_ideal_loop():
    plain = model.measure_sine(ideal(), 1).sqnr_db
    resonant = model.measure_sine(ideal(int1_resonator_per_s=0.023 / (104e3 * 1.8e-12)), 1).sqnr_db
    swapped = model.measure_sine(ideal(int1_resonator_per_s=-0.023 / (104e3 * 1.8e-12)), 1).sqnr_db
    print(f"ideal loop: SQNR {plain:.1f} dB, {resonant:.1f} dB with g = 0.023, {swapped:.1f} dB with g = -0.023")
    assert resonant > plain + 2
    assert swapped < plain - 2


@pytest.mark.parametrize("bits", [np.ones(4096), np.where(np.arange(4096) % 2 == 0, 1.0, -1.0)])
def test_a_bitstream_with_no_tone_gives_a_figure(bits):
    figure = model.band(bits, 5)
    assert math.isfinite(figure.sndr_db)
    assert figure.sndr_db <= 0


# sinc3 mirror

@pytest.mark.parametrize("bit, expected", [(1, 1.0), (0, -1.0)])
def test_constant_stream_is_full_scale(bit, expected):
    assert decimator.first_settled_word([bit] * 300) == expected


def test_three_ones_in_four_is_half_scale():
    words = decimator.decimate([1, 1, 1, 0] * 100)
    assert [(word.cycle, word.valid) for word in words] == [(120, False), (184, False), (248, True), (312, True),
                                                            (376, True)]
    assert [word.value for word in words if word.valid] == [131072] * 3


@pytest.mark.parametrize("edge", [57, 58, 100, 152, 153, 247, 248])
def test_one_bit_lands_on_its_sinc3_weight(edge):
    # The first settled word weighs the bits of edges 58 to 247 by the sinc3 coefficients, newest first.
    weights = np.convolve(np.convolve(np.ones(64), np.ones(64)), np.ones(64))
    bits = [0] * 300
    bits[edge - 1] = 1
    weight = weights[247 - edge] if 58 <= edge <= 247 else 0
    assert decimator.first_settled_word(bits) * 2 ** 18 == -2 ** 18 + 2 * weight


def test_random_stream_matches_the_rtl():
    # Words that Icarus printed for this stream with rtl/tonebit_dig.sv, bit n at edge n + 1.
    generator = random.Random(5)
    bits = [generator.randint(0, 1) for _ in range(590)]
    words = decimator.decimate(bits)
    assert [(word.cycle, word.value, word.valid) for word in words] == [
        (120, 7556, False), (184, 23798, False), (248, 65136, True), (312, 41312, True),
        (376, 59608, True), (440, -5756, True), (504, -14032, True), (568, -7536, True)]


def test_decision_reaches_the_logic_one_edge_late():
    # Decision 0 is made at edge 48 and sampled at edge 49, index 48.
    bits = model.logic_bits([1.0, -1.0, 1.0], "low")
    assert bits == [0] * 48 + [1, 0, 1]


def test_dc_word_of_the_ideal_loop():
    for level in model.DC_LEVELS:
        assert model.dc_word(ideal(), level, 1, noise=False) == pytest.approx(level, abs=0.005)


# Parameter files

def write_file(path, parameters=None, drop=None, extra=""):
    model.write_parameters(parameters or nominal(), path)
    lines = [line for line in path.read_text().splitlines() if drop is None or not line.startswith(drop + " ")]
    path.write_text("\n".join(lines) + "\n" + extra)
    return path


def test_written_parameters_read_back(tmp_path):
    parameters = nominal()
    assert model.read_parameters(write_file(tmp_path / "parameters.txt", parameters)) == parameters


def test_comments_and_blank_lines_are_skipped(tmp_path):
    path = write_file(tmp_path / "parameters.txt", extra="\n* a comment\n# another = 3\n   \n")
    assert model.read_parameters(path) == nominal()


def test_case_file_reads():
    parameters = model.read_parameters(CASES / "model_tt.txt")
    assert parameters.clock_s == CLOCK_S
    assert model.int1_dc_gain_db(parameters) == pytest.approx(47.0, abs=0.01)


@pytest.mark.parametrize("drop, extra, message", [
    ("int1_pole_hz", "", "missing parameter int1_pole_hz"),
    ("int1_resonator_per_s", "", "missing parameter int1_resonator_per_s"),
    ("int1_resonator_per_s", "int1_resonator_per_s = 1.2e5 1/s\n", "not a number"),
    (None, "int3_leak_per_s = 1\n", "unknown parameter"),
    (None, "supply_v = 1.8\n", "given again"),
    ("clock_s", "clock_s = 31.25n\n", "not a number"),
    ("clock_s", "clock_s 31.25e-9\n", "expected `name = value`"),
    ("clock_s", "clock_s =\n", "expected `name = value`"),
    ("int1_offset_fs", "int1_offset_fs = nan\n", "not a finite number"),
    ("dac_high_fs", "dac_high_fs = inf\n", "not a finite number"),
    ("clock_s", "clock_s = 0\n", "must be positive"),
    ("supply_v", "supply_v = -1.8\n", "must be positive"),
    ("int2_input_per_s", "int2_input_per_s = 0\n", "must be positive"),
    ("int1_pole_hz", "int1_pole_hz = -1e8\n", "must be positive"),
    ("dac_rise_s", "dac_rise_s = 31.25e-9\n", "outside the clock period"),
    ("dac_fall_s", "dac_fall_s = -1e-12\n", "outside the clock period"),
    ("comparator_noise_v", "comparator_noise_v = -1e-3\n", "cannot be negative"),
    ("dac_low_fs", "dac_low_fs = 1.5\n", "must lie above"),
])
def test_bad_parameter_file_fails(tmp_path, drop, extra, message):
    path = write_file(tmp_path / "parameters.txt", drop=drop, extra=extra)
    with pytest.raises(model.ModelError, match=message):
        model.read_parameters(path)


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(model.ModelError, match="no such parameter file"):
        model.read_parameters(tmp_path / "absent.txt")


def test_parameters_have_no_defaults_but_the_later_ones():
    with pytest.raises(TypeError):
        model.Parameters()
    for field in dataclasses.fields(model.Parameters):
        assert field.default == (0.0 if field.name in model.LATER_FIELDS else dataclasses.MISSING)


def test_old_file_reads_the_later_parameters_as_zero(capsys):
    parameters = model.read_parameters(CASES / "model_tt.txt")
    assert parameters.dac_jitter_s == 0.0 and parameters.comparator_kickback_v == 0.0
    assert "gives no dac_jitter_s, which is read as 0" in capsys.readouterr().err


@pytest.mark.parametrize("extra, message", [
    ("dac_jitter_s = 1ps\n", "not a number"),
    ("dac_jitter_s = -1e-12\n", "cannot be negative"),
    ("dac_jitter_s = 1e-9\n", "not below"),
    ("comparator_kickback_v = 2.0\n", "beyond the supply"),
    ("comparator_kickback_v = nan\n", "not a finite number"),
])
def test_bad_retiming_parameters_fail(tmp_path, extra, message):
    path = tmp_path / "parameters.txt"
    path.write_text((CASES / "model_tt.txt").read_text() + extra)
    with pytest.raises(model.ModelError, match=message):
        model.read_parameters(path)


# DAC edge jitter and comparator kickback

def test_jitter_sets_its_noise_floor():
    # 200 ps rms per edge puts the jitter's noise 20 dB above the ideal loop's quantization noise. One seed's
    # in-band density scatters by about 10%, so four are averaged, and 20% still tells a factor of 2.
    jitter = 200e-12
    points = 16384
    tone = model.tone_bin(points)
    ratios = []
    for seed in range(3, 7):
        bits = model.simulate(ideal(dac_jitter_s=jitter), model.sine_input(0.5, tone, points), seed)[model.SETTLE_PERIODS:]

        # Each edge dt late adds (high - low) dt / Ts to the first DAC's mean over the period, as an input error would
        transitions = np.mean(bits[1:] != bits[:-1])
        expected = 2 * CLOCK_S * transitions * (2 * jitter / CLOCK_S) ** 2
        ratios.append(band_density(bits, tone) / expected)
    assert np.mean(ratios) == pytest.approx(1.0, rel=0.2)


def test_jitter_leaves_the_other_noise_as_it_was():
    parameters = nominal(dac_jitter_s=1e-12)
    first = model.noise_sequences(parameters, 500, 7)
    assert np.all(model.jitter_sequence(parameters, 500, 7) != 0)
    assert all(np.array_equal(a, b) for a, b in zip(first, model.noise_sequences(nominal(), 500, 7)))


def test_no_jitter_without_noise():
    inputs = model.sine_input(0.5, 5, 2048, 256)
    quiet = model.simulate(nominal(dac_jitter_s=100e-12), inputs, 1, noise=False)
    assert np.array_equal(quiet, model.simulate(nominal(), inputs, 1, noise=False))


@pytest.mark.parametrize("level, sign", [("high", 1), ("low", -1)])
def test_kickback_steps_y2_with_the_decision(level, sign):
    # Weaken y1 into x2, so that the kick's way back through the resonator and both integrators drops out
    kick, pole_hz, resonator = 2e-3, 20e6, 1e5
    parameters = ideal(comparator_kickback_v=kick, int2_pole_hz=pole_hz, int1_resonator_per_s=resonator,
                       int2_input_per_s=1.0)
    change = (model.respond(parameters, [0.0], [level])[0]
              - model.respond(dataclasses.replace(parameters, comparator_kickback_v=0.0), [0.0], [level])[0])

    # y2 loses the kick at its pole, x2 never sees it, and the resonator takes its area from x1
    omega = 2 * math.pi * pole_hz
    decay = math.exp(-omega * CLOCK_S)
    assert change[3] == pytest.approx(sign * kick * decay, rel=1e-6)
    assert change[2] == pytest.approx(0.0, abs=1e-9 * kick)
    assert change[0] == pytest.approx(-sign * resonator * kick * (1 - decay) / omega, rel=1e-6)


def test_kickback_moves_the_next_decision():
    # A kick of 1 V against the decision, with a slow second pole, turns every decision over on a zero input
    parameters = ideal(comparator_kickback_v=-1.0, int2_pole_hz=1e3, int2_dac_per_s=1.0, int1_dac_per_s=1.0,
                       int1_input_per_s=1.0, int2_input_per_s=1.0)
    bits = model.simulate(parameters, np.zeros(6), 1, noise=False, first_level="high")
    assert list(bits) == [1, -1, 1, -1, 1, -1]


@pytest.mark.parametrize("inputs", [[], [0.1, math.nan], [[0.1, 0.2]]])
def test_bad_inputs_fail(inputs):
    with pytest.raises(model.ModelError):
        model.simulate(nominal(), inputs, 1)


def test_unknown_dac_level_fails():
    with pytest.raises(model.ModelError, match="not 'high' or 'low'"):
        model.respond(nominal(), [0.0, 0.0], ["high", "hgih"])


def test_numpy_values_are_accepted():
    parameters = nominal(clock_s=np.float64(CLOCK_S), supply_v=np.int64(2))
    assert type(parameters.supply_v) is float and parameters.supply_v == 2.0


# Command

def figures(text):
    return dict(line.split(" = ") for line in text.splitlines() if " = " in line and not line.startswith("#"))


def test_command_prints_sine_figures(capsys):
    model.main([str(CASES / "model_tt.txt"), "--sine", "--points", "8192"])
    printed = capsys.readouterr()
    values = figures(printed.out)
    assert float(values["sndr_db"]) > 50
    assert float(values["input_dbfs"]) == pytest.approx(-6.02, abs=0.01)
    assert int(values["tone_bin"]) == model.tone_bin(8192)
    assert {"sqnr_db", "noise_snr_db"} <= set(values)
    assert values["sndr_no_jitter_kickback_db"] == values["sndr_db"]
    assert "estimate" in printed.out and ".noise" in printed.out
    assert "sine of 8192 points" in printed.err


@pytest.mark.parametrize("order", [1, -1])
def test_command_prints_words_and_the_worst(capsys, tmp_path, order):
    # Put a large offset on the first integrator, so that every level reads the same shift.
    path = write_file(tmp_path / "parameters.txt", ideal(int1_offset_fs=0.02), drop="x")
    levels = ["0.5", "-0.75"][::order]
    model.main([str(path), "--levels", *levels])
    values = figures(capsys.readouterr().out)
    for index, level in enumerate(levels, 1):
        assert float(values[f"word_{index}"]) == pytest.approx(float(level) + 0.02, abs=0.005)
    assert float(values["error_pct"]) == pytest.approx(2.0, abs=0.5)


@pytest.mark.parametrize("arguments", [
    ["absent.txt", "--sine"],
    [str(CASES / "model_tt.txt")],
    [str(CASES / "model_tt.txt"), "--sine", "--colour"],
    [str(CASES / "model_tt.txt"), "--levels", "1.5"],
    [str(CASES / "model_tt.txt"), "--sine", "--points", "100"],
])
def test_command_fails_on_bad_input(arguments, capsys):
    with pytest.raises(SystemExit) as exit:
        model.main(arguments)
    assert exit.value.code != 0
    assert " = " not in capsys.readouterr().out


def test_command_fails_on_garbled_file(tmp_path, capsys):
    path = write_file(tmp_path / "parameters.txt", extra="garbage\n")
    with pytest.raises(SystemExit) as exit:
        model.main([str(path), "--sine"])
    assert "expected `name = value`" in str(exit.value.code)


def test_jitter_snr_of_a_known_jitter():
    # 0.5 transitions per period of 2 FS, 200 ps late at 31.25 ns: 8.19e-5 FS^2 per period, 1/64 of it in band
    parameters = ideal(dac_jitter_s=200e-12)
    assert model.jitter_snr_db(parameters, 20 * math.log10(0.5), 0.5) == pytest.approx(49.90, abs=0.01)
    assert model.jitter_snr_db(parameters, 20 * math.log10(0.5), 0.25) == pytest.approx(52.91, abs=0.01)
    assert model.jitter_snr_db(ideal(), -6.0, 0.5) == math.inf
