"""Tests of the SNDR measurement."""

import numpy as np
import pytest

from tonebit import spectrum
from tonebit.records import RecordError

POINTS = 4096
TONE_BIN = 7


def sine(amplitude, tone_bin=TONE_BIN, points=POINTS):
    return amplitude * np.sin(2 * np.pi * tone_bin * np.arange(points) / points + 0.3)


def modulate(level, tone_bin, points, extra=0):
    """Bitstream of an ideal second-order loop, NTF (1 - z^-1)^2, with the tone coherent in points."""
    total = points + extra + 1000
    inputs = level * np.sin(2 * np.pi * tone_bin * np.arange(total) / points)
    first = second = 0.0
    bits = np.empty(total)
    for n, value in enumerate(inputs):
        bits[n] = 1.0 if second >= 0 else -1.0
        first += value - bits[n]
        second += first - bits[n]
    return bits[1000:]


def write_bits(path, bits, wake=1, first_cycle=1):
    lines = ["# wake cycle bit"] + [f"{wake} {first_cycle + n} {int(bit)}" for n, bit in enumerate(bits)]
    path.write_text("\n".join(lines) + "\n")


def test_full_scale_sine_is_0_dbfs():
    result = spectrum.sndr(sine(1.0) + 1e-4 * np.random.default_rng(1).standard_normal(POINTS))
    assert result.signal_dbfs == pytest.approx(0.0, abs=0.01)
    assert result.tone_bin == TONE_BIN


def test_half_scale_sine_is_minus_6_dbfs():
    result = spectrum.sndr(sine(0.5) + 1e-4 * np.random.default_rng(2).standard_normal(POINTS))
    assert result.signal_dbfs == pytest.approx(-6.02, abs=0.01)


def test_white_noise_of_known_power():
    # Use 64 times the points so that 2048 bins fall in band and the noise estimate is tight.
    points, amplitude = 262144, 0.5
    noise_rms = np.sqrt((amplitude ** 2 / 2) / 10 ** (60 / 10) * (points / 2) / 2048)
    samples = sine(amplitude, 449, points) + noise_rms * np.random.default_rng(3).standard_normal(points)
    result = spectrum.sndr(samples)
    assert result.band_bins == 2048
    assert result.sndr_db == pytest.approx(60.0, abs=0.5)


def test_harmonic_in_band_is_distortion():
    samples = sine(0.5) + 0.005 * np.sin(2 * np.pi * 3 * TONE_BIN * np.arange(POINTS) / POINTS)
    samples += 1e-7 * np.random.default_rng(4).standard_normal(POINTS)
    assert spectrum.sndr(samples).sndr_db == pytest.approx(40.0, abs=0.05)


def spur(tone_bin):
    floor = 1e-7 * np.random.default_rng(5).standard_normal(POINTS)
    return sine(0.5) + 0.005 * np.sin(2 * np.pi * tone_bin * np.arange(POINTS) / POINTS) + floor


def test_band_ends_at_bin_32():
    # A spur's Hann lobe spans three bins in the ratio 1/6, 2/3, 1/6 of its power.
    assert spectrum.sndr(spur(31)).sndr_db == pytest.approx(40.0, abs=0.05)
    assert spectrum.sndr(spur(32)).sndr_db == pytest.approx(40.0 - 10 * np.log10(5 / 6), abs=0.05)
    assert spectrum.sndr(spur(33)).sndr_db == pytest.approx(40.0 - 10 * np.log10(1 / 6), abs=0.05)
    assert spectrum.sndr(spur(34)).sndr_db > 100


def test_dc_offset_does_not_leak_into_band():
    noise = 1e-3 * np.random.default_rng(6).standard_normal(POINTS)
    plain = spectrum.sndr(sine(0.5) + noise).sndr_db
    offset = spectrum.sndr(sine(0.5) + noise + 0.05).sndr_db
    assert offset == pytest.approx(plain, abs=0.01)


def test_given_tone_bin_outside_band_fails():
    with pytest.raises(ValueError):
        spectrum.sndr(sine(0.5), tone_bin=40)


def test_second_order_bitstream_keeps_its_level():
    bits = modulate(0.5, TONE_BIN, POINTS)
    result = spectrum.sndr(bits)
    assert result.tone_bin == TONE_BIN
    assert result.signal_dbfs == pytest.approx(-6.02, abs=0.2)
    assert result.sndr_db > 60


def test_bits_file_maps_one_to_plus_one(tmp_path):
    path = tmp_path / "bits.txt"
    write_bits(path, [0, 0, 1, 0, 1, 1, 0, 1])
    samples = spectrum.read_bitstream(path, skip=2, points=4)
    assert list(samples) == [1.0, -1.0, 1.0, 1.0]


def test_bits_file_picks_its_wake_up(tmp_path):
    path = tmp_path / "bits.txt"
    path.write_text("1 1 0\n1 2 0\n2 1 1\n2 2 1\n")
    assert list(spectrum.read_bitstream(path, wake=2, skip=0, points=2)) == [1.0, 1.0]


@pytest.mark.parametrize("text, message", [
    ("", "no data"),
    ("# wake cycle bit\n", "no data"),
    ("1 1 0\n1 2 x\n", "not a number"),
    ("1 1 0\n1 2\n", "columns"),
    ("1 1 0\n1 2 2\n", "neither 0 nor 1"),
    ("1 1 0\n1 3 1\n", "jumps"),
    ("1 1 0\n1 2 1\n", "not 4096"),
])
def test_bad_bits_file_fails(tmp_path, text, message):
    path = tmp_path / "bits.txt"
    path.write_text(text)
    with pytest.raises(RecordError, match=message):
        spectrum.read_bitstream(path, skip=0)


def test_missing_bits_file_fails(tmp_path):
    with pytest.raises(RecordError, match="no such file"):
        spectrum.read_bitstream(tmp_path / "absent.txt")


def test_command_prints_figures(tmp_path, capsys):
    path = tmp_path / "bits.txt"
    write_bits(path, (modulate(0.5, TONE_BIN, POINTS, 256) + 1) / 2)
    plot = tmp_path / "spectrum.png"
    spectrum.main([str(path), "--plot", str(plot)])
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["signal_dbfs"]) == pytest.approx(-6.02, abs=0.2)
    assert float(printed["sndr_db"]) > 60
    assert int(printed["tone_bin"]) == TONE_BIN
    assert plot.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_command_fails_on_garbled_file(tmp_path, capsys):
    path = tmp_path / "bits.txt"
    path.write_text("1 1 0\ngarbage\n")
    with pytest.raises(SystemExit) as exit:
        spectrum.main([str(path)])
    assert exit.value.code != 0
    assert capsys.readouterr().out == ""
