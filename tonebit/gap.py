"""Gap between the loop model and the transistors on the DC transfer."""

import argparse
import math
import sys
from pathlib import Path

from . import model
from .records import RecordError
from .words import fractions, read_words

# A DC transfer is run without noise, so its block runs measure none
NOISE_FIELDS = ("int1_noise_fs_rthz", "int2_noise_v_rthz", "comparator_noise_v")


def read_dc_parameters(path):
    """Parameters of a DC transfer: every field but the noise figures, which a noiseless run never reads."""
    path = Path(path)
    if not path.is_file():
        raise model.ModelError(f"{path}: no such parameter file")
    text = path.read_text(errors="replace")
    given = {line.split("=", 1)[0].strip() for line in text.splitlines() if "=" in line and not line.lstrip().startswith("*")}
    present = sorted(given & set(NOISE_FIELDS))
    if present:
        raise model.ModelError(f"{path}: holds the noise figure {present[0]}, so it is not a DC transfer's parameter file")
    completed = path.with_name(path.stem + ".noiseless.txt")
    completed.write_text(text + "".join(f"{name} = 0\n" for name in NOISE_FIELDS))
    return model.read_parameters(completed)


def first_words(words_path, within):
    """The first valid word of each wake-up up to cycle within, as fractions of full scale."""
    return [values[0] for values in fractions(read_words(words_path), within).values()]


def largest_gap(transistor, modelled, levels):
    """The largest distance in % FS between paired words, and the level where it falls."""
    if not len(transistor) == len(modelled) == len(levels) or not levels:
        raise ValueError(f"{len(transistor)} transistor words and {len(modelled)} model words for {len(levels)} levels")
    gaps = [(abs(measured - predicted) * 100, level) for measured, predicted, level in zip(transistor, modelled, levels)]
    return max(gaps, key=lambda pair: pair[0])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m tonebit.gap", description="model gap on the DC transfer")
    parser.add_argument("words", help="words file of the transistor run: wake cycle word valid on each line")
    parser.add_argument("parameters", help="the DC transfer's block parameters at this corner")
    parser.add_argument("--levels", type=float, nargs="+", required=True, help="input of each wake-up in turn (FS)")
    parser.add_argument("--within", type=int, required=True, help="cycle after pd fell by which the word is judged")
    parser.add_argument("--seed", type=int, default=1, help="seed of the model run")
    arguments = parser.parse_args(argv)

    try:
        transistor = first_words(arguments.words, arguments.within)
        if len(transistor) != len(arguments.levels):
            raise RecordError(f"{arguments.words}: {len(transistor)} wake-ups for {len(arguments.levels)} levels")
        parameters = read_dc_parameters(arguments.parameters)
        print(f"model: first settled words at {len(arguments.levels)} levels, without noise", flush=True)
        modelled = [model.dc_word(parameters, level, arguments.seed, noise=False) for level in arguments.levels]
        gap, worst_level = largest_gap(transistor, modelled, arguments.levels)
    except (RecordError, model.ModelError, ValueError) as error:
        sys.exit(f"error: {error}")

    for index, (level, measured, predicted) in enumerate(zip(arguments.levels, transistor, modelled), 1):
        print(f"model_word_{index} = {predicted:.6f}")
        print(f"transistor_word_{index} = {measured:.6f}")
        print(f"gap_{index}_pct = {abs(measured - predicted) * 100:.4f}")
    if not math.isfinite(gap):
        sys.exit("error: the model gap is not a finite number")
    print(f"model_gap_pct = {gap:.4f}")
    print(f"model_gap_level = {worst_level:g}")


if __name__ == "__main__":
    main()
