"""Tests of the Tian probe arithmetic and the phase margin."""

import numpy as np
import pytest

from tonebit import loopgain
from tonebit.loopgain import LoopError
from tonebit.records import RecordError

FREQUENCY = np.logspace(0, 10, 401)


def two_pole(frequency, gain, first, second):
    s = 2j * np.pi * np.asarray(frequency)
    return gain / ((1 + s / (2 * np.pi * first)) * (1 + s / (2 * np.pi * second)))


def two_pole_margin(gain, first, second):
    """Unity-gain frequency and phase margin of gain/((1 + s/w1)(1 + s/w2)) in closed form."""
    a, b = 1 / (first * second) ** 2, 1 / first ** 2 + 1 / second ** 2
    square = (-b + np.sqrt(b * b - 4 * a * (1 - gain ** 2))) / (2 * a)
    unity = np.sqrt(square)
    return unity, 180 - np.degrees(np.arctan(unity / first) + np.arctan(unity / second))


def bisect(function, low, high, steps=200):
    for _ in range(steps):
        middle = np.sqrt(low * high)
        low, high = (middle, high) if function(low) * function(middle) > 0 else (low, middle)
    return np.sqrt(low * high)


@pytest.mark.parametrize("gain, first, second", [(1000, 1e3, 5e6), (1000, 1e3, 5e5), (30, 1e5, 3e8)])
def test_two_pole_loop(gain, first, second):
    unity, margin = two_pole_margin(gain, first, second)
    result = loopgain.phase_margin(FREQUENCY, two_pole(FREQUENCY, gain, first, second))
    print(f"two-pole loop: {result.phase_margin_deg:.3f} deg at {result.unity_hz:.4g} Hz, closed form {margin:.3f} deg")
    assert result.phase_margin_deg == pytest.approx(margin, abs=0.5)
    assert result.unity_hz == pytest.approx(unity, rel=0.01)
    assert result.peak_db == pytest.approx(20 * np.log10(gain), abs=0.01)


def test_sign_flipped_loop_fails():
    with pytest.raises(LoopError, match="positive feedback"):
        loopgain.phase_margin(FREQUENCY, -two_pole(FREQUENCY, 1000, 1e3, 5e6))


def test_loop_past_180_degrees_has_negative_margin():
    def loop(hz):
        s = 2j * np.pi * np.asarray(hz)
        return 1000 / ((1 + s / (2 * np.pi * 1e3)) * (1 + s / (2 * np.pi * 1e5)) * (1 + s / (2 * np.pi * 2e5)))

    unity = bisect(lambda hz: abs(loop(hz)) - 1, 1e3, 1e8)
    margin = 180 - sum(np.degrees(np.arctan(unity / pole)) for pole in (1e3, 1e5, 2e5))
    result = loopgain.phase_margin(FREQUENCY, loop(FREQUENCY))
    assert margin < -10
    assert result.phase_margin_deg == pytest.approx(margin, abs=0.5)
    assert result.encirclements == 2


def test_loop_that_cures_an_unstable_pair():
    """A right-half-plane pair in T, which the closed loop moves to the left half-plane."""
    polynomial = np.polynomial.polynomial
    resonance, zeta, gain, zero, pole = 2 * np.pi * 5e6, 0.2, 30, 2 * np.pi * 5e6, 2 * np.pi * 50e6
    numerator = gain * np.array([1, 1 / zero])
    denominator = polynomial.polymul([1, -2 * zeta / resonance, 1 / resonance ** 2], [1, 1 / pole])
    assert np.all(polynomial.polyroots(polynomial.polyadd(numerator, denominator)).real < 0)

    def loop(hz):
        s = 2j * np.pi * np.asarray(hz)
        return polynomial.polyval(s, numerator) / polynomial.polyval(s, denominator)

    unity = bisect(lambda hz: abs(loop(hz)) - 1, 5e6, 1e10)
    margin = 180 - abs(np.degrees(np.angle(loop(unity))))
    result = loopgain.phase_margin(FREQUENCY, loop(FREQUENCY))
    print(f"loop with an unstable pair: {result.phase_margin_deg:.3f} deg at {result.unity_hz:.4g} Hz, expected {margin:.3f} deg")
    assert result.phase_margin_deg == pytest.approx(margin, abs=0.5)
    assert result.unity_hz == pytest.approx(unity, rel=0.01)
    assert result.encirclements == -2


def test_third_pole_beyond_crossing_lowers_margin():
    gain = two_pole(FREQUENCY, 1000, 1e3, 5e6) / (1 + 1j * FREQUENCY / 20e6)
    unity = bisect(lambda hz: abs(1000 / ((1 + 1j * hz / 1e3) * (1 + 1j * hz / 5e6) * (1 + 1j * hz / 20e6))) - 1, 1e5, 1e8)
    margin = 180 - np.degrees(np.arctan(unity / 1e3) + np.arctan(unity / 5e6) + np.arctan(unity / 20e6))
    result = loopgain.phase_margin(FREQUENCY, gain)
    assert result.phase_margin_deg == pytest.approx(margin, abs=0.5)


def test_band_pass_loop_is_judged_at_its_falling_crossing():
    def loop(hz):
        s = 2j * np.pi * np.asarray(hz)
        zero = s / (2 * np.pi * 1e3)
        return 300 * zero / (1 + zero) / ((1 + s / (2 * np.pi * 1e6)) * (1 + s / (2 * np.pi * 2e8)))

    rising = bisect(lambda hz: abs(loop(hz)) - 1, 1, 1e3)
    falling = bisect(lambda hz: abs(loop(hz)) - 1, 1e6, 1e10)
    margin = 180 + np.degrees(np.angle(loop(falling)))
    result = loopgain.phase_margin(FREQUENCY, loop(FREQUENCY))
    assert result.crossings_hz == pytest.approx((rising, falling), rel=0.01)
    assert result.unity_hz == pytest.approx(falling, rel=0.01)
    assert result.phase_margin_deg == pytest.approx(margin, abs=0.5)


def test_loop_below_unity_fails():
    with pytest.raises(LoopError, match="below 1"):
        loopgain.phase_margin(FREQUENCY, two_pole(FREQUENCY, 0.8, 1e3, 5e6))


def test_crossing_beyond_the_grid_fails():
    with pytest.raises(LoopError, match="beyond the grid"):
        loopgain.phase_margin(FREQUENCY[:200], two_pole(FREQUENCY[:200], 1000, 1e3, 5e6))


@pytest.mark.parametrize("change", ["nan", "falling", "short"])
def test_garbled_loop_gain_fails(change):
    frequency, gain = FREQUENCY.copy(), two_pole(FREQUENCY, 1000, 1e3, 5e6)
    if change == "nan":
        gain[10] = np.nan
    elif change == "falling":
        frequency[10], frequency[11] = frequency[11], frequency[10]
    else:
        frequency, gain = frequency[:2], gain[:2]
    with pytest.raises(LoopError):
        loopgain.phase_margin(frequency, gain)


# A transconductor gm/(1 + s/w2) drives a node with GL and CL (driver side), which feeds back through
# Gf to its control node with Gn. GR loads the other side of the probe.
CIRCUIT = dict(gm=2e-3, second=40e6, driver=20e-6, capacitance=1e-12, load=5e-6, feedback=50e-6, control=10e-6)


def circuit_gain(frequency, gm, second, driver, capacitance, load, feedback, control):
    s = 2j * np.pi * np.asarray(frequency)
    total = driver + load + feedback * control / (feedback + control)
    return gm / (1 + s / (2 * np.pi * second)) * feedback / (feedback + control) / (total + s * capacitance)


def circuit_probe(frequency, gm, second, driver, capacitance, load, feedback, control):
    """Driver-side voltage of the voltage run and probe current of the current run, by nodal analysis."""
    voltages, currents = [], []
    for hz in frequency:
        s = 2j * np.pi * hz
        transconductance = gm / (1 + s / (2 * np.pi * second))

        # Solve for driver, load and control voltages and the probe current
        matrix = np.array([
            [driver + s * capacitance, 0, transconductance, -1],
            [0, load + feedback, -feedback, 1],
            [0, -feedback, feedback + control, 0],
            [-1, 1, 0, 0],
        ])
        voltages.append(np.linalg.solve(matrix, [0, 0, 0, 1])[0])
        currents.append(np.linalg.solve(matrix, [1, 0, 0, 0])[3])
    return np.array(voltages), np.array(currents)


def test_return_ratio_of_a_bilateral_loop():
    voltage, current = circuit_probe(FREQUENCY, **CIRCUIT)
    expected = circuit_gain(FREQUENCY, **CIRCUIT)
    assert np.allclose(loopgain.return_ratio(voltage, current), expected, rtol=1e-9)

    # Check that neither run alone gives it
    assert not np.allclose(-voltage / (1 + voltage), expected, rtol=0.01)
    assert not np.allclose(loopgain.return_ratio(current, voltage), expected, rtol=0.01)


def write_record(path, frequency, vectors):
    names = " ".join(f"{name} {name}" for name in vectors)
    lines = [f" frequency {names}"]
    for k, hz in enumerate(frequency):
        values = " ".join(f"{value[k].real:.10e} {value[k].imag:.10e}" for value in vectors.values())
        lines.append(f" {hz:.10e} {values}")
    path.write_text("\n".join(lines) + "\n")
    return path


def test_probe_records_give_the_margin(tmp_path):
    voltage, current = circuit_probe(FREQUENCY, **CIRCUIT)
    voltage_path = write_record(tmp_path / "voltage.txt", FREQUENCY, {"v(outp)": voltage, "v(outn)": -voltage})
    current_path = write_record(tmp_path / "current.txt", FREQUENCY, {"i(vprobe_p)": current, "i(vprobe_n)": -current})
    frequency, measured_voltage = loopgain.read_probe(voltage_path, ["v(outp)", "v(outn)"], [1, -1])
    _, measured_current = loopgain.read_probe(current_path, ["i(vprobe_p)", "i(vprobe_n)"], [1, -1])
    result = loopgain.phase_margin(frequency, loopgain.return_ratio(measured_voltage, measured_current))

    # Compare with the closed form of the circuit's two poles
    total = CIRCUIT["driver"] + CIRCUIT["load"] + CIRCUIT["feedback"] * CIRCUIT["control"] / (CIRCUIT["feedback"] + CIRCUIT["control"])
    gain = CIRCUIT["gm"] * CIRCUIT["feedback"] / (CIRCUIT["feedback"] + CIRCUIT["control"]) / total
    unity, margin = two_pole_margin(gain, total / (2 * np.pi * CIRCUIT["capacitance"]), CIRCUIT["second"])
    print(f"probed circuit: {result.phase_margin_deg:.3f} deg at {result.unity_hz:.4g} Hz, closed form {margin:.3f} deg")
    assert result.phase_margin_deg == pytest.approx(margin, abs=0.5)
    assert result.unity_hz == pytest.approx(unity, rel=0.01)


@pytest.mark.parametrize("order", [1, -1])
def test_weights_pick_the_differential_part(tmp_path, order):
    common, differential = np.full(5, 0.3 + 0.1j), np.linspace(1, 2, 5) * (1 - 1j)
    vectors = {"v(a)": common + differential, "v(b)": common - differential}
    names = list(vectors)[::order]
    path = write_record(tmp_path / "record.txt", np.logspace(3, 7, 5), {name: vectors[name] for name in names})
    _, value = loopgain.read_probe(path, ["v(a)", "v(b)"], [1, -1])
    assert np.allclose(value, differential)
    _, value = loopgain.read_probe(path, ["v(a)", "v(b)"], [1, 1])
    assert np.allclose(value, common)


def test_missing_record_fails(tmp_path):
    with pytest.raises(RecordError, match="no such file"):
        loopgain.read_probe(tmp_path / "absent.txt", ["v(a)"], [1])


@pytest.mark.parametrize("text, message", [
    ("", "no data"),
    (" frequency v(a) v(a)\n 1e3 0.5 nan\n", "finite"),
    (" frequency v(a) v(a)\n 1e3 0.5 0.x1\n", "not a number"),
    (" frequency v(a) v(a)\n 1e3 0.5 0.1\n 2e3 0.5\n", "columns"),
    (" frequency v(b) v(b)\n 1e3 0.5 0.1\n", "no vector v\\(a\\)"),
    (" frequency v(a) v(a) v(b) v(b)\n 1e3 0.5 0.1 0.2 0.3\n", "expected frequency and 1"),
    (" 1e3 0.5 0.1\n 2e3 0.4 0.1\n", "header"),
    (" frequency v(a) v(a)\n 2e3 0.5 0.1\n 1e3 0.4 0.1\n", "rising"),
])
def test_garbled_record_fails(tmp_path, text, message):
    path = tmp_path / "record.txt"
    path.write_text(text)
    with pytest.raises(RecordError, match=message):
        loopgain.read_probe(path, ["v(a)"], [1])
