"""Datasheet curves from recorded runs."""

import argparse
import csv
import sys
from pathlib import Path

import numpy as np

from .records import RecordError, read_rows


def canvas(title, xlabel, ylabel):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6, 3.5), dpi=100)
    axes.set_title(title, fontsize=9)
    axes.set_xlabel(xlabel)
    axes.set_ylabel(ylabel)
    axes.grid(True, alpha=0.3)
    return figure, axes


def wake_plot(record, release, path, title):
    """Reference resistor voltage and both output common modes after pd release, from the wake bench's record."""
    _, rows = read_rows(record)
    data = np.array(rows)
    if data.shape[1] != 6:
        raise RecordError(f"{record}: {data.shape[1]} columns, not three pairs of time and value")
    time = (data[:, 0] - release) * 1e6
    shown = (time >= -0.2) & (time <= 4.0)
    if np.count_nonzero(shown) < 10:
        raise RecordError(f"{record}: too few points from 0.2 us before to 4 us after the release at {release:g} s")
    figure, axes = canvas(title, "time after pd release (us)", "common mode (V)")
    axes.plot(time[shown], data[shown, 3], label="integrator1 output common mode")
    axes.plot(time[shown], data[shown, 5], label="integrator2 output common mode")
    current = axes.twinx()
    current.plot(time[shown], data[shown, 1] * 1e3, color="tab:red", label="reference resistor voltage")
    current.set_ylabel("reference resistor voltage (mV)")
    lines = axes.get_lines() + current.get_lines()
    axes.legend(lines, [line.get_label() for line in lines], fontsize=7, loc="lower right")
    figure.tight_layout()
    figure.savefig(path)


def boost_plot(tables, path, title):
    """Histogram of gain_boost over the mismatch samples of each corner's values.csv."""
    figure, axes = canvas(title, "gain boost (dB)", "samples")
    for table in tables:
        table = Path(table)
        if not table.is_file():
            raise RecordError(f"{table}: no such file")
        with table.open() as source:
            values = [float(row["value"]) for row in csv.DictReader(source) if row.get("row") == "gain_boost"]
        if not values:
            raise RecordError(f"{table}: no gain_boost values")
        axes.hist(values, bins=20, alpha=0.6, label=f"{table.stem}, {len(values)} samples, worst {min(values):.1f} dB")
    axes.axvline(10, color="black", linestyle="--", label="limit 10 dB")
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(path)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m tonebit.plots", description="datasheet curves")
    commands = parser.add_subparsers(dest="command", required=True)
    wake = commands.add_parser("wake", help="wake-up waveform")
    wake.add_argument("record", help="wake bench's wake_out.txt")
    wake.add_argument("release", help="file with the pd release time in seconds (release_full.txt)")
    boost = commands.add_parser("boost", help="gain boost over mismatch")
    boost.add_argument("tables", nargs="+", help="values.csv of each corner")
    for command in (wake, boost):
        command.add_argument("--out", required=True, help="PNG file")
        command.add_argument("--title", required=True, help="what the plot shows, with its corner and source")
    arguments = parser.parse_args(argv)

    try:
        if arguments.command == "wake":
            text = Path(arguments.release).read_text().split()
            if len(text) != 1:
                raise RecordError(f"{arguments.release}: expected one release time")
            wake_plot(arguments.record, float(text[0]), arguments.out, arguments.title)
        else:
            boost_plot(arguments.tables, arguments.out, arguments.title)
    except (RecordError, ValueError, OSError) as error:
        sys.exit(f"error: {error}")
    print(f"wrote {arguments.out}")


if __name__ == "__main__":
    main()
