"""SNDR scatter of the model's sine over seeds."""

import argparse
import dataclasses
import math
import sys
import time

import numpy as np

from . import model, spectrum

# The sine bench's record and the specification's SNDR row
POINTS = 2048
TONE_BIN = 5
SETTLE = spectrum.SETTLE_CYCLES
SEEDS = 200
LIMIT_DB = 62.0


@dataclasses.dataclass(frozen=True)
class Scatter:
    count: int
    mean_db: float
    sd_db: float
    lowest_db: float
    lowest_seed: int
    misses: int
    normal_pct: float
    share_pct: float


def normal_below(limit, mean, spread):
    """Chance in % that a normal draw of this mean and spread falls under limit."""
    if not all(math.isfinite(value) for value in (limit, mean, spread)):
        raise ValueError(f"limit {limit}, mean {mean} and spread {spread} must be finite numbers")
    if spread < 0:
        raise ValueError(f"spread {spread:g} cannot be negative")
    if spread == 0:
        return 100.0 if mean < limit else 0.0
    return 50.0 * math.erfc((mean - limit) / (spread * math.sqrt(2)))


def lowest(values, seeds):
    """The lowest value and its seed. The first seed holds a tie."""
    if not len(values) or len(values) != len(seeds):
        raise ValueError(f"{len(values)} values for {len(seeds)} seeds")
    index = int(np.argmin(values))
    return float(values[index]), int(seeds[index])


def summarise(values, seeds, limit=LIMIT_DB):
    """Mean, spread, lowest draw and the misses under limit, counted and from a normal fit."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or len(values) < 2:
        raise ValueError(f"a scatter needs at least two draws, not {values.size}")
    if not np.all(np.isfinite(values)):
        raise ValueError("a draw is not a finite number")
    mean, spread = float(np.mean(values)), float(np.std(values, ddof=1))
    low, low_seed = lowest(values, seeds)
    misses = int(np.sum(values < limit))
    return Scatter(len(values), mean, spread, low, low_seed, misses, normal_below(limit, mean, spread),
                   100.0 * misses / len(values))


def check_record(points, tone, settle):
    """Fail on a record that the spectrum cannot judge."""
    model.sine_record(points, tone)
    if settle < 0:
        raise model.ModelError(f"the settling time is {settle} periods, not zero or more")


def scatter(parameters, seeds, points=POINTS, tone=TONE_BIN, settle=SETTLE, limit=LIMIT_DB):
    """The scatter of the sine's SNDR over the given seeds."""
    seeds = list(seeds)
    if len(seeds) < 2:
        raise model.ModelError(f"a scatter needs at least two seeds, not {len(seeds)}")
    if len(set(seeds)) != len(seeds):
        raise model.ModelError("a seed is given twice")
    check_record(points, tone, settle)
    values = [model.sine_sndr(parameters, seed, points, tone, settle) for seed in seeds]
    return summarise(values, seeds, limit)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m tonebit.scatter",
                                     description="SNDR scatter of the model's sine over seeds")
    parser.add_argument("parameters", help="parameter file of `name = value` lines")
    parser.add_argument("--seeds", type=int, default=SEEDS, help=f"number of seeds, from --first-seed (default {SEEDS})")
    parser.add_argument("--first-seed", type=int, default=1, help="first seed (default 1)")
    parser.add_argument("--points", type=int, default=POINTS, help=f"FFT length (default {POINTS})")
    parser.add_argument("--tone-bin", type=int, default=TONE_BIN, help=f"tone bin (default {TONE_BIN})")
    parser.add_argument("--settle", type=int, default=SETTLE, help=f"periods before the record (default {SETTLE})")
    parser.add_argument("--limit", type=float, default=LIMIT_DB, help=f"SNDR that a draw misses under (default {LIMIT_DB:g} dB)")
    arguments = parser.parse_args(argv)

    try:
        parameters = model.read_parameters(arguments.parameters)
        print(f"model: sine of {arguments.points} points, tone bin {arguments.tone_bin}, after {arguments.settle} periods, "
              f"seeds {arguments.first_seed} to {arguments.first_seed + arguments.seeds - 1}", file=sys.stderr)
        start = time.process_time()
        result = scatter(parameters, range(arguments.first_seed, arguments.first_seed + arguments.seeds),
                         arguments.points, arguments.tone_bin, arguments.settle, arguments.limit)
        print(f"model: scatter took {time.process_time() - start:.1f} s of CPU", file=sys.stderr)
    except (model.ModelError, ValueError) as error:
        sys.exit(f"error: {error}")

    print(f"# scatter of the model's sine with noise, whose {model.NOISE_CAVEAT}")
    figures = [
        ("sine_scatter_seeds", f"{result.count}"),
        ("sine_scatter_points", f"{arguments.points}"),
        ("sine_scatter_mean_db", f"{result.mean_db:.3f}"),
        ("sine_scatter_sd_db", f"{result.sd_db:.3f}"),
        ("sine_scatter_lowest_db", f"{result.lowest_db:.3f}"),
        ("sine_scatter_lowest_seed", f"{result.lowest_seed}"),
        ("sine_scatter_misses", f"{result.misses}"),
        ("sine_miss_pct", f"{result.normal_pct:.4g}"),
        ("sine_miss_share_pct", f"{result.share_pct:.4g}"),
    ]
    for name, value in figures:
        print(f"{name} = {value}")


if __name__ == "__main__":
    main()
