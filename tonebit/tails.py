"""Tails of mismatch samples."""

import argparse
import csv
import math
import re
import statistics
import sys
from pathlib import Path

from tonebit.records import RecordError

COLUMNS = ("row", "where", "value", "unit", "netlist")
WHERE = re.compile(r"^(\S+) sample (\d+)$")


def read_values(path):
    """Sample values of a signoff values.csv, by row and corner: {(row, corner): [(value, sample)]}."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: no such file")
    values = {}
    with path.open(newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header is None or tuple(header[: len(COLUMNS)]) != COLUMNS:
            raise RecordError(f"{path}: not a values table, its header is {header!r}")
        for number, fields in enumerate(reader, 2):
            if not fields:
                continue
            if len(fields) < len(COLUMNS):
                raise RecordError(f"{path}:{number}: {len(fields)} columns, not {len(COLUMNS)}")
            row, where, text, unit = fields[:4]
            match = WHERE.match(where)
            if not match:
                continue
            try:
                value = float(text)
            except ValueError:
                raise RecordError(f"{path}:{number}: not a number: {text!r}") from None
            if not math.isfinite(value):
                raise RecordError(f"{path}:{number}: not a finite number: {text!r}")
            values.setdefault((row, match.group(1), unit), []).append((value, int(match.group(2))))
    if not values:
        raise RecordError(f"{path}: no sample values")
    return values


def tails(samples, count):
    """The count lowest and highest (value, sample) pairs, each from its extreme inwards."""
    ordered = sorted(samples)
    return ordered[:count], ordered[::-1][:count]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m tonebit.tails", description="tails of mismatch samples")
    parser.add_argument("values", help="values.csv of a signoff sim run")
    parser.add_argument("--count", type=int, default=5, help="samples printed at each end")
    arguments = parser.parse_args(argv)
    if arguments.count < 1:
        parser.error("--count must be at least 1")

    try:
        values = read_values(arguments.values)
    except RecordError as error:
        sys.exit(f"error: {error}")

    for (row, corner, unit), samples in sorted(values.items()):
        numbers = [value for value, _ in samples]
        spread = statistics.stdev(numbers) if len(numbers) > 1 else 0.0
        print(f"{row} at {corner}: {len(numbers)} samples, mean {statistics.fmean(numbers):.4g} {unit}, sigma {spread:.3g} {unit}")
        lowest, highest = tails(samples, arguments.count)
        print("  lowest:  " + ", ".join(f"{value:.4g} (sample {sample})" for value, sample in lowest))
        print("  highest: " + ", ".join(f"{value:.4g} (sample {sample})" for value, sample in highest))


if __name__ == "__main__":
    main()
