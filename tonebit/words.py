"""DC error of the sinc3 words."""

import argparse
import dataclasses
import sys

import numpy as np

from .records import RecordError, read_rows

FULL_SCALE = 2 ** 18


@dataclasses.dataclass(frozen=True)
class Word:
    wake: int
    cycle: int
    value: int
    valid: bool


def read_words(path):
    """Every word of a words file, in order: wake, cycle since pd fell, word, valid."""
    _, rows = read_rows(path, (int, int, int, int))
    words = []
    for wake, cycle, value, valid in rows:
        if valid not in (0, 1):
            raise RecordError(f"{path}: valid is {valid}, not 0 or 1")
        if abs(value) > FULL_SCALE:
            raise RecordError(f"{path}: word {value} lies beyond full scale")
        words.append(Word(wake, cycle, value, bool(valid)))
    return words


def fractions(words, within=None):
    """The valid words of each wake-up as fractions of full scale, optionally only those up to cycle within."""
    found = {}
    for word in words:
        found.setdefault(word.wake, [])
        if word.valid and (within is None or word.cycle <= within):
            found[word.wake].append(word.value / FULL_SCALE)
    for wake, values in found.items():
        if not values:
            raise RecordError(f"wake-up {wake} has no valid word" + (f" by cycle {within}" if within is not None else ""))
    return {wake: np.array(values) for wake, values in sorted(found.items())}


def worst_error_pct(values, level):
    """The largest distance of the words from level, in % of full scale."""
    values = np.asarray(values, dtype=float)
    if values.size == 0:
        raise ValueError("no words to compare with the input level")
    return float(np.max(np.abs(values - level)) * 100)


def worst_over_levels(cases):
    """The worst error over (words, level) pairs, and the level where it falls."""
    cases = list(cases)
    if not cases:
        raise ValueError("no input levels to compare")
    errors = [(worst_error_pct(values, level), level) for values, level in cases]
    return max(errors, key=lambda pair: pair[0])


def first_valid_cycle(words):
    """The latest first valid word over the wake-ups, in cycles after pd fell."""
    first = {}
    for word in words:
        if word.valid:
            first.setdefault(word.wake, word.cycle)
    missing = sorted({word.wake for word in words} - set(first))
    if missing:
        raise RecordError(f"wake-up {missing[0]} has no valid word")
    return max(first.values())


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m tonebit.words", description="DC error of recorded sinc3 words")
    parser.add_argument("words", help="words file: wake cycle word valid on each line")
    levels = parser.add_mutually_exclusive_group()
    levels.add_argument("--level", type=float, help="input of every wake-up, as a fraction of full scale")
    levels.add_argument("--levels", type=float, nargs="+", help="input of each wake-up in turn")
    parser.add_argument("--within", type=int, help="judge only the words up to this cycle after pd fell")
    arguments = parser.parse_args(argv)

    try:
        words = read_words(arguments.words)
        by_wake = fractions(words, arguments.within)
        figures = {"valid_words": sum(len(values) for values in by_wake.values()), "first_valid_cycle": first_valid_cycle(words)}

        # Compare each wake-up with its input
        if arguments.level is not None or arguments.levels:
            inputs = arguments.levels or [arguments.level] * len(by_wake)
            if len(inputs) != len(by_wake):
                raise RecordError(f"{arguments.words}: {len(by_wake)} wake-ups for {len(inputs)} levels")
            error, level = worst_over_levels(zip(by_wake.values(), inputs))
            figures |= {"error_pct": f"{error:.4f}", "worst_level": f"{level:g}"}
    except (RecordError, ValueError) as error:
        sys.exit(f"error: {error}")

    for name, value in figures.items():
        print(f"{name} = {value}")

if __name__ == "__main__":
    main()
