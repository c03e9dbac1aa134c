"""Text records from the benches."""

import math
from pathlib import Path


class RecordError(ValueError):
    """A record that is missing, empty or garbled."""


def read_rows(path, kinds=None):
    """Rows of numbers, skipping blank lines and comments that start with '#'.

    kinds gives the type of each column (int or float) where the row length is fixed.
    Returns the header words of an ngspice wrdata file, if it has one, and the rows.
    """
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: no such file")
    header, rows = None, []
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("#"):
            continue

        # Take a first line of names as wrdata's header
        if kinds is None and not rows and header is None and not _is_number(words[0]):
            header = words
            continue

        if kinds is not None and len(words) != len(kinds):
            raise RecordError(f"{path}:{number}: expected {len(kinds)} columns, found {len(words)}: {line.strip()!r}")
        try:
            row = [(kinds[i] if kinds else float)(word) for i, word in enumerate(words)]
        except ValueError:
            raise RecordError(f"{path}:{number}: not a number: {line.strip()!r}") from None
        if not all(math.isfinite(value) for value in row):
            raise RecordError(f"{path}:{number}: not a finite number: {line.strip()!r}")
        if rows and len(row) != len(rows[0]):
            raise RecordError(f"{path}:{number}: {len(row)} columns after rows of {len(rows[0])}")
        rows.append(row)
    if not rows:
        raise RecordError(f"{path}: holds no data")
    return header, rows


def _is_number(word):
    try:
        float(word)
    except ValueError:
        return False
    return True
