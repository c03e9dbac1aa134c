"""SNDR of a bitstream."""

import argparse
import dataclasses
import sys

import numpy as np

from .records import RecordError, read_rows

CLOCK_HZ = 32e6
BAND_HZ = 250e3
POINTS = 4096
SETTLE_CYCLES = 256

# A coherent tone under a Hann window fills its own bin and one on each side.
LOBE_BINS = 1


@dataclasses.dataclass(frozen=True)
class Spectrum:
    """One-sided power per bin, so that a full-scale sine sums to 0.5."""

    power: np.ndarray
    bin_hz: float


@dataclasses.dataclass(frozen=True)
class Result:
    sndr_db: float
    signal_dbfs: float
    tone_bin: int
    band_bins: int


def hann(points):
    """The periodic Hann window, whose leakage from a coherent tone stops at the neighbouring bins."""
    return 0.5 - 0.5 * np.cos(2 * np.pi * np.arange(points) / points)


def power_spectrum(samples, clock_hz=CLOCK_HZ):
    """Windowed power spectrum of a real sequence, with its DC taken out."""
    values = np.asarray(samples, dtype=float)
    if values.ndim != 1 or len(values) < 64:
        raise ValueError(f"a spectrum needs a sequence of at least 64 samples, not shape {values.shape}")
    if not np.all(np.isfinite(values)):
        raise ValueError("the sequence holds a value that is not a finite number")

    # Remove the window-weighted mean, so that no DC leaks into bin 1.
    window = hann(len(values))
    values = values - np.sum(window * values) / np.sum(window)

    spectrum = np.abs(np.fft.rfft(window * values)) ** 2 / (len(values) * np.sum(window ** 2))
    spectrum[1:] *= 2
    if len(values) % 2 == 0:
        spectrum[-1] /= 2
    return Spectrum(spectrum, clock_hz / len(values))


@dataclasses.dataclass(frozen=True)
class Powers:
    signal: float
    noise: float
    tone_bin: int
    band_bins: int


def band_powers(samples, clock_hz=CLOCK_HZ, band_hz=BAND_HZ, tone_bin=None):
    """Power of a coherent tone's lobe and of every other bin in band, with full scale +/-1."""
    spectrum = power_spectrum(samples, clock_hz)
    band_bins = int(np.floor(band_hz / spectrum.bin_hz + 1e-9))
    if band_bins < LOBE_BINS + 3 or band_bins >= len(spectrum.power):
        raise ValueError(f"a band of {band_hz:g} Hz is {band_bins} bins of {spectrum.bin_hz:g} Hz, too few for a tone and its noise")

    # Find the tone in the band, clear of DC
    lowest = LOBE_BINS + 1
    if tone_bin is None:
        tone_bin = lowest + int(np.argmax(spectrum.power[lowest:band_bins + 1]))
    elif not lowest <= tone_bin <= band_bins:
        raise ValueError(f"tone bin {tone_bin} lies outside bins {lowest} to {band_bins}")

    # Split the band into the tone's lobe and everything else
    band = np.arange(1, band_bins + 1)
    in_lobe = np.abs(band - tone_bin) <= LOBE_BINS
    signal = np.sum(spectrum.power[tone_bin - LOBE_BINS:tone_bin + LOBE_BINS + 1])
    noise = np.sum(spectrum.power[band[~in_lobe]])
    return Powers(float(signal), float(noise), int(tone_bin), band_bins)


def sndr(samples, clock_hz=CLOCK_HZ, band_hz=BAND_HZ, tone_bin=None):
    """SNDR in dB and signal level in dBFS of a coherent tone in a sequence whose full scale is +/-1."""
    powers = band_powers(samples, clock_hz, band_hz, tone_bin)
    if powers.signal <= 0:
        raise ValueError("the sequence has no tone")
    if powers.noise <= 0:
        raise ValueError("the band holds no noise at all, so SNDR is unbounded")
    return Result(float(10 * np.log10(powers.signal / powers.noise)), float(10 * np.log10(powers.signal / 0.5)),
                  powers.tone_bin, powers.band_bins)


def write_plot(samples, path, clock_hz=CLOCK_HZ, band_hz=BAND_HZ, title=""):
    """A small PNG of the spectrum in dBFS, with the band edge marked."""
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    spectrum = power_spectrum(samples, clock_hz)
    frequency = np.arange(len(spectrum.power)) * spectrum.bin_hz
    level = 10 * np.log10(np.maximum(spectrum.power, 1e-30) / 0.5)

    figure, axes = plt.subplots(figsize=(6, 3.5), dpi=100)
    axes.semilogx(frequency[1:], level[1:], linewidth=0.6)
    axes.axvline(band_hz, color="gray", linestyle="--", linewidth=0.8)
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("Power (dBFS per bin)")
    axes.set_ylim(max(-160, level[1:].min() - 5), 5)
    axes.grid(True, which="both", linewidth=0.3)
    if title:
        axes.set_title(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def read_bitstream(path, wake=1, skip=SETTLE_CYCLES, points=POINTS):
    """points bits of one wake-up after the first skip cycles, as +1 and -1."""
    _, rows = read_rows(path, (int, int, int))
    rows = [row for row in rows if row[0] == wake]
    if not rows:
        raise RecordError(f"{path}: no bits of wake-up {wake}")
    cycles = np.array([row[1] for row in rows])
    bits = np.array([row[2] for row in rows])
    if np.any((bits != 0) & (bits != 1)):
        raise RecordError(f"{path}: a bit of wake-up {wake} is neither 0 nor 1")
    if np.any(np.diff(cycles) != 1):
        gap = int(np.flatnonzero(np.diff(cycles) != 1)[0])
        raise RecordError(f"{path}: wake-up {wake} jumps from cycle {cycles[gap]} to {cycles[gap + 1]}")

    # Take the bits after the settling cycles
    chosen = bits[cycles > skip][:points]
    if len(chosen) < points:
        raise RecordError(f"{path}: wake-up {wake} has {len(chosen)} bits after cycle {skip}, not {points}")
    return 2.0 * chosen - 1.0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m tonebit.spectrum", description="SNDR of a recorded bitstream")
    parser.add_argument("bits", help="bits file: wake cycle bit on each line")
    parser.add_argument("--wake", type=int, default=1, help="wake-up to analyse (default 1)")
    parser.add_argument("--skip", type=int, default=SETTLE_CYCLES, help=f"cycles after pd release to leave out (default {SETTLE_CYCLES})")
    parser.add_argument("--points", type=int, default=POINTS, help=f"FFT length (default {POINTS})")
    parser.add_argument("--tone-bin", type=int, help="bin of the tone (default: the largest in band)")
    parser.add_argument("--clock-hz", type=float, default=CLOCK_HZ)
    parser.add_argument("--band-hz", type=float, default=BAND_HZ)
    parser.add_argument("--plot", help="PNG file for the spectrum")
    parser.add_argument("--title", default="Spectrum", help="what the plot shows, with its corner and source")
    arguments = parser.parse_args(argv)

    try:
        samples = read_bitstream(arguments.bits, arguments.wake, arguments.skip, arguments.points)
        result = sndr(samples, arguments.clock_hz, arguments.band_hz, arguments.tone_bin)
        if arguments.plot:
            write_plot(samples, arguments.plot, arguments.clock_hz, arguments.band_hz,
                       f"{arguments.title}: SNDR {result.sndr_db:.1f} dB")
    except (RecordError, ValueError) as error:
        sys.exit(f"error: {error}")

    print(f"sndr_db = {result.sndr_db:.3f}")
    print(f"signal_dbfs = {result.signal_dbfs:.3f}")
    print(f"tone_bin = {result.tone_bin}")


if __name__ == "__main__":
    main()
