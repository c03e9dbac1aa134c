"""Loop gain from Tian probes, and phase margin."""

import dataclasses

import numpy as np

from .records import RecordError, read_rows


class LoopError(ValueError):
    """A loop gain that gives no phase margin."""


@dataclasses.dataclass(frozen=True)
class Margin:
    phase_margin_deg: float
    unity_hz: float
    peak_db: float
    crossings_hz: tuple
    encirclements: int


def read_probe(path, names, weights):
    """Frequency and the weighted mean of complex vectors from an ngspice wrdata file.

    The file needs 'set wr_vecnames' and 'set wr_singlescale', so that it holds a frequency column
    and then a real and an imaginary column for each vector, each headed by the vector's name.
    """
    if len(names) != len(weights) or not names:
        raise ValueError("give one weight for each vector")
    header, rows = read_rows(path)
    table = np.array(rows)
    expected = 1 + 2 * len(names)
    if header is None or len(header) != table.shape[1]:
        raise RecordError(f"{path}: needs a header naming each of its {table.shape[1]} columns")
    if table.shape[1] != expected:
        raise RecordError(f"{path}: {table.shape[1]} columns, expected frequency and {len(names)} complex vectors")
    columns = [word.lower() for word in header]
    total = np.zeros(table.shape[0], dtype=complex)
    for name, weight in zip(names, weights):
        places = [i for i in range(1, expected, 2) if columns[i] == name.lower() == columns[i + 1]]
        if not places:
            raise RecordError(f"{path}: no vector {name} among {' '.join(header[1::2])}")
        total += weight * (table[:, places[0]] + 1j * table[:, places[0] + 1])
    frequency = table[:, 0]
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise RecordError(f"{path}: the frequencies are not positive and rising")
    return frequency, total / np.sum(np.abs(weights))


def return_ratio(voltage, current):
    """Loop gain T from the two runs of a Tian probe, for closed-loop gain A/(1 + T).

    voltage is the driver-side voltage with 1 V injected in series towards the load side, and current
    is the current through that source from the load side to the driver side with 1 A injected into
    the driver side. This is Middlebrook's (Tv Ti - 1)/(Tv + Ti + 2) with Tv = -v/(1 + v) and
    Ti = -(1 + i)/i, which reduces to -d/(1 + d) with d = v - i.
    """
    voltage, current = np.asarray(voltage, dtype=complex), np.asarray(current, dtype=complex)
    if voltage.shape != current.shape:
        raise ValueError("the two runs must share one frequency grid")
    difference = voltage - current
    if np.any(difference == -1):
        raise LoopError("the probe reads an infinite loop gain")
    return -difference / (1 + difference)


def phase_margin(frequency, gain):
    """Phase margin of loop gain T, for closed-loop gain A/(1 + T), sampled on a rising frequency grid.

    The margin is the least angle between T and -1 at the unity-gain crossings. It turns negative when
    T encircles -1 clockwise on balance, because the closed loop then has a right-half-plane pole
    whatever the broken loop holds. Counterclockwise encirclements mean that the circuit with the loop
    broken has unstable poles of its own, which closing the loop can cure, so they leave the margin as
    it is. The lowest frequency stands for DC.
    """
    frequency, gain = np.asarray(frequency, dtype=float), np.asarray(gain, dtype=complex)
    if frequency.ndim != 1 or frequency.shape != gain.shape or frequency.size < 3:
        raise LoopError("needs at least three frequencies, each with one loop gain")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(gain))):
        raise LoopError("the loop gain is not finite")
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise LoopError("the frequencies are not positive and rising")
    if np.any(gain == 0):
        raise LoopError("the loop gain is zero at some frequency")

    # Check the gain at both ends
    magnitude_db = 20 * np.log10(np.abs(gain))
    phase = np.degrees(np.unwrap(np.angle(gain)))
    peak = float(np.max(magnitude_db))
    if peak < 0:
        raise LoopError(f"|T| stays below 1 from {frequency[0]:.4g} to {frequency[-1]:.4g} Hz, peaking at {peak:.2f} dB")
    if magnitude_db[-1] >= 0:
        raise LoopError(f"|T| is still {magnitude_db[-1]:.2f} dB at {frequency[-1]:.4g} Hz, so the crossing lies beyond the grid")
    if magnitude_db[0] >= 0 and gain[0].real < 0:
        raise LoopError(f"T is {magnitude_db[0]:.1f} dB at {np.angle(gain[0], deg=True):.0f} deg at {frequency[0]:.4g} Hz, "
                        "positive feedback above unity gain, so the loop is unstable or its probe is reversed")

    # Count crossings of the real axis left of -1, twice for the mirror image at negative frequencies
    turns = np.floor((phase - 180) / 360)
    encirclements = 0
    for k in np.flatnonzero(turns[1:] != turns[:-1]):
        for turn in range(int(min(turns[k], turns[k + 1])) + 1, int(max(turns[k], turns[k + 1])) + 1):
            share = (180 + 360 * turn - phase[k]) / (phase[k + 1] - phase[k])
            if magnitude_db[k] + share * (magnitude_db[k + 1] - magnitude_db[k]) > 0:
                encirclements += 2 if phase[k + 1] < phase[k] else -2

    # Interpolate the crossings in log frequency
    log_frequency = np.log10(frequency)
    crossings = []
    for k in np.flatnonzero((magnitude_db[:-1] >= 0) != (magnitude_db[1:] >= 0)):
        share = magnitude_db[k] / (magnitude_db[k] - magnitude_db[k + 1])
        hz = 10 ** (log_frequency[k] + share * (log_frequency[k + 1] - log_frequency[k]))
        angle = phase[k] + share * (phase[k + 1] - phase[k])
        crossings.append((float(hz), float(180 - abs((angle + 180) % 360 - 180))))

    unity_hz, margin = min(crossings, key=lambda pair: pair[1])
    return Margin(
        phase_margin_deg=-margin if encirclements > 0 else margin,
        unity_hz=unity_hz,
        peak_db=peak,
        crossings_hz=tuple(hz for hz, _ in crossings),
        encirclements=encirclements,
    )
