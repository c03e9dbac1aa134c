"""Settling time of recorded waveforms."""

import argparse
import math
import sys

import numpy as np

from .records import RecordError, read_rows

FRACTION = 0.01

# The final value is the mean over this last share of the span after the start.
TAIL = 0.1


def read_waveforms(path):
    """(name, time, value) for each signal of an ngspice wrdata file.

    wrdata writes a time column before every signal, or one time column for all of them
    under 'set wr_singlescale'. A first line of names ('set wr_vecnames') is used if present.
    """
    header, rows = read_rows(path)
    table = np.array(rows)
    columns = table.shape[1]
    if columns < 2:
        raise RecordError(f"{path}: needs a time column and a value column, found {columns} column")

    # Tell paired time columns from a single one
    paired = columns % 2 == 0 and all(np.array_equal(table[:, 0], table[:, i]) for i in range(2, columns, 2))
    pairs = [(i, i + 1) for i in range(0, columns, 2)] if paired else [(0, i) for i in range(1, columns)]
    waveforms = []
    for number, (time_column, value_column) in enumerate(pairs, 1):
        name = header[value_column] if header and len(header) == columns else f"signal {number}"
        waveforms.append((name, table[:, time_column], table[:, value_column]))
    return waveforms


def settle_time(time, value, start, fraction=FRACTION, tail=TAIL):
    """Time from start until value last enters the band of fraction around its final value."""
    time, value = np.asarray(time, dtype=float), np.asarray(value, dtype=float)
    if time.shape != value.shape or time.ndim != 1:
        raise ValueError("time and value must be sequences of one length")
    if np.any(np.diff(time) < 0):
        raise ValueError("time runs backwards")
    after = time >= start
    if np.count_nonzero(after) < 3 or time[-1] <= start:
        raise ValueError(f"the record ends before or just after the start at {start:g} s")
    time, value = time[after], value[after]

    # Take the final value from the end of the record
    final = np.mean(value[time >= time[-1] - tail * (time[-1] - start)])
    if final == 0:
        raise ValueError("the final value is 0, so a band relative to it is empty")
    band = fraction * abs(final)
    outside = np.flatnonzero(np.abs(value - final) > band)
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if last == len(value) - 1:
        raise ValueError(f"the signal is still outside {fraction:.3g} of its final value {final:.6g} at the end of the record")

    # Interpolate where it crosses into the band
    edge = final + np.sign(value[last] - final) * band
    share = (value[last] - edge) / (value[last] - value[last + 1])
    return float(time[last] + share * (time[last + 1] - time[last]) - start)


def period_average(time, value, start, period, points=64):
    """Mean of value over each whole period after start, placed at the middle of its period."""
    time, value = np.asarray(time, dtype=float), np.asarray(value, dtype=float)
    if period <= 0:
        raise ValueError(f"the averaging period must be positive, not {period:g} s")
    count = int(np.floor((time[-1] - start) / period))
    if count < 3:
        raise ValueError(f"the record holds fewer than 3 periods of {period:g} s after the start at {start:g} s")

    # Resample each period evenly, since the simulator's steps are not
    edges = start + period * np.arange(count + 1)
    grid = edges[0] + (period / points) * (np.arange(count * points) + 0.5)
    means = np.interp(grid, time, value).reshape(count, points).mean(axis=1)
    return edges[:-1] + period / 2, means


def worst_settle_time(waveforms, start, fraction=FRACTION, tail=TAIL):
    """The longest settling time over (name, time, value) signals, and the name of that signal."""
    waveforms = list(waveforms)
    if not waveforms:
        raise ValueError("no signals to judge")
    times = []
    for name, time, value in waveforms:
        try:
            times.append((settle_time(time, value, start, fraction, tail), name))
        except ValueError as error:
            raise ValueError(f"{name}: {error}") from None
    return max(times, key=lambda pair: pair[0])


def _per_file(values, files, what):
    """One value for each file, from one value for all of them or one for each."""
    if len(values) == 1:
        return values * len(files)
    if len(values) != len(files):
        sys.exit(f"error: {len(values)} {what} times for {len(files)} files; give one, or one for each file")
    return values


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m tonebit.settle", description="settling time of ngspice wrdata waveforms")
    parser.add_argument("files", nargs="+", help="wrdata files")
    parser.add_argument("--start", type=float, action="append", required=True,
                        help="start time in seconds, such as the pd release; once for all files or once for each file in turn")
    parser.add_argument("--stop", type=float, action="append",
                        help="end of the span to judge in seconds (default: the end of the record); once for all files or once for each")
    parser.add_argument("--period", type=float, help="average each signal over whole periods of this length first, such as the clock period")
    parser.add_argument("--fraction", type=float, default=FRACTION, help=f"band around the final value (default {FRACTION})")
    parser.add_argument("--name", default="settle_us", help="name of the printed figure (default settle_us)")
    arguments = parser.parse_args(argv)

    starts = _per_file(arguments.start, arguments.files, "start")
    stops = _per_file(arguments.stop or [math.inf], arguments.files, "stop")

    # Judge each file from its own start
    results = []
    try:
        for path, start, stop in zip(arguments.files, starts, stops):
            if stop <= start:
                raise ValueError(f"{path}: the span from {start:g} s to {stop:g} s is empty")
            for name, time, value in read_waveforms(path):
                kept = time <= stop
                time, value = time[kept], value[kept]
                if arguments.period:
                    time, value = period_average(time, value, start, arguments.period)
                results.append((settle_time(time, value, start, arguments.fraction), f"{path} from {start:g} s: {name}"))
    except (RecordError, ValueError) as error:
        sys.exit(f"error: {error}")

    for seconds, name in results:
        print(f"{name}: {seconds * 1e6:.4f} us")
    worst, slowest = max(results, key=lambda pair: pair[0])
    print(f"slowest: {slowest}")
    print(f"{arguments.name} = {worst * 1e6:.4f}")


if __name__ == "__main__":
    main()
