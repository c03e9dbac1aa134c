"""Long model sweeps."""

import argparse
import csv
import dataclasses
import math
import sys
import time
from pathlib import Path

import numpy as np

from . import model, words

LEVELS_DBFS = tuple(range(-80, 1, 5))
GAINS_DB = tuple(range(20, 71, 5))
RATIOS = (0.0, 0.015, 0.019, 0.023, 0.027, 0.031, 0.035)
RATIO_SEEDS = 4
SNDR_LIMIT_DB = 62
DC_LIMIT_PCT = 2


def corner(path):
    """The corner of a parameter file: its folder's name, or the name above its sample folders."""
    folder = Path(path).resolve().parent
    while folder.name.startswith("sample") and folder.parent != folder:
        folder = folder.parent
    return folder.name


def load(paths):
    """Parameters of every file that reads, and a message for every one that does not."""
    loaded, failures = [], []
    for path in paths:
        try:
            loaded.append((Path(path), model.read_parameters(path)))
        except model.ModelError as error:
            failures.append((Path(path), str(error)))
            print(f"sweeps: FAILED {error}", file=sys.stderr)
    return loaded, failures


def write_csv(path, columns, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=columns)
        writer.writeheader()
        for row in rows:
            writer.writerow({name: row.get(name, "") for name in columns})
    print(f"sweeps: wrote {path}")


def figure(title, xlabel, ylabel):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    canvas, axes = plt.subplots(figsize=(6, 3.8), dpi=100)
    axes.set_title(title, fontsize=9)
    axes.set_xlabel(xlabel)
    axes.set_ylabel(ylabel)
    axes.grid(True, linewidth=0.3)
    canvas.text(0.01, 0.005, f"Noise: {model.NOISE_NOTE}", fontsize=5, color="gray")
    return plt, canvas, axes


def save(plt, canvas, path):
    canvas.tight_layout()
    canvas.savefig(path)
    plt.close(canvas)
    print(f"sweeps: wrote {path}")


def attempt(row, action):
    """Run action, add its figures to row, and record a failure instead of raising it."""
    # Catch every exception, so that one failed point is recorded and the sweep carries on.
    try:
        row.update(action())
        row["status"] = "ok"
    except Exception as error:
        row["status"] = f"failed: {type(error).__name__}: {error}"
        print(f"sweeps: FAILED {row}", file=sys.stderr)
    return row


def sine_figures(parameters, seed, points, amplitude=model.SINE_AMPLITUDE):
    result = model.measure_sine(parameters, seed, amplitude=amplitude, points=points)
    return {"sndr_db": f"{result.sndr_db:.3f}", "sqnr_db": f"{result.sqnr_db:.3f}",
            "noise_snr_db": f"{result.noise_snr_db:.3f}", "noise_resolved": int(result.noise_resolved),
            "noise": model.NOISE_NOTE}


def dc_figures(parameters, seed):
    cases = [([model.dc_word(parameters, level, seed + index)], level) for index, level in enumerate(model.DC_LEVELS)]
    error, level = words.worst_over_levels(cases)
    return {"dc_error_pct": f"{error:.4f}", "worst_level": f"{level:g}"}


def number(row, name):
    try:
        return float(row[name])
    except (KeyError, ValueError):
        return math.nan


def sweep_levels(loaded, out, seed, points):
    """SNDR against input level at each corner."""
    table = []
    columns = ["corner", "file", "level_dbfs", "sndr_db", "sqnr_db", "noise_snr_db", "noise_resolved", "noise", "status"]
    for path, parameters in loaded:
        name = corner(path)
        print(f"sweeps: SNDR against level at {name}, {len(LEVELS_DBFS)} levels of {points} points, from {path}")
        rows = []
        for level in LEVELS_DBFS:
            row = {"corner": name, "file": str(path), "level_dbfs": level}
            rows.append(attempt(row, lambda: sine_figures(parameters, seed, points, 10 ** (level / 20))))
            print(f"sweeps:   {level} dBFS: SNDR {row.get('sndr_db', '-')} dB, {row['status']}")
        write_csv(out / f"level_{name}.csv", columns, rows)

        # Plot SNDR and SQNR
        plt, canvas, axes = figure(f"SNDR against input level, {name}, model", "Input level (dBFS)", "SNDR (dB)")
        axes.plot(LEVELS_DBFS, [number(row, "sndr_db") for row in rows], "o-", markersize=3, label="with noise")
        axes.plot(LEVELS_DBFS, [number(row, "sqnr_db") for row in rows], "s--", markersize=3, label="without noise")
        axes.axhline(SNDR_LIMIT_DB, color="gray", linestyle=":", linewidth=0.8)
        axes.legend(fontsize=8)
        save(plt, canvas, out / f"level_{name}.png")
        table += rows
    return table


def sweep_gain(loaded, switched_off, out, seed, points):
    """SNDR and DC transfer error against the first integrator's DC gain at each corner."""
    columns = ["corner", "file", "point", "int1_gain_db", "int1_leak_per_s", "sndr_db", "sqnr_db", "noise_snr_db",
               "noise_resolved", "dc_error_pct", "worst_level", "noise", "status"]
    table = []
    off_by_corner = {corner(path): (path, parameters) for path, parameters in switched_off}
    for path, parameters in loaded:
        name = corner(path)
        cases = [("swept", dataclasses.replace(parameters, int1_leak_per_s=model.leak_for_gain(parameters, gain)), path)
                 for gain in GAINS_DB]
        cases.append(("gmc on", parameters, path))
        if name in off_by_corner:
            cases.append(("gmc off", off_by_corner[name][1], off_by_corner[name][0]))
        else:
            print(f"sweeps: no gmc-off parameters for {name}, so only its gmc-on point is marked")
        print(f"sweeps: SNDR and DC error against int1 gain at {name}, {len(cases)} points, from {path}")

        rows = []
        for point, case, source in cases:
            gain = model.int1_dc_gain_db(case)
            row = {"corner": name, "file": str(source), "point": point, "int1_gain_db": f"{gain:.2f}",
                   "int1_leak_per_s": f"{case.int1_leak_per_s:.6g}"}
            rows.append(attempt(row, lambda: sine_figures(case, seed, points) | dc_figures(case, seed)))
            print(f"sweeps:   {point} at {gain:.1f} dB: SNDR {row.get('sndr_db', '-')} dB, "
                  f"DC error {row.get('dc_error_pct', '-')} % FS, {row['status']}")
        write_csv(out / f"gain_{name}.csv", columns, rows)

        # Plot both figures against gain
        plt, canvas, axes = figure(f"SNDR and DC transfer error against int1 DC gain, {name}, model",
                                   "int1 DC gain (dB)", "SNDR at -6 dBFS (dB)")
        error_axes = axes.twinx()
        error_axes.set_ylabel("DC transfer error (% FS)")
        swept = [row for row in rows if row["point"] == "swept"]
        gains = [number(row, "int1_gain_db") for row in swept]
        axes.plot(gains, [number(row, "sndr_db") for row in swept], "o-", markersize=3, color="C0", label="SNDR")
        error_axes.plot(gains, [number(row, "dc_error_pct") for row in swept], "s--", markersize=3, color="C1",
                        label="DC error")
        for row in rows:
            if row["point"] != "swept":
                filled = row["point"] == "gmc on"
                axes.plot(number(row, "int1_gain_db"), number(row, "sndr_db"), "o", markersize=8, color="C0",
                          fillstyle="full" if filled else "none")
                error_axes.plot(number(row, "int1_gain_db"), number(row, "dc_error_pct"), "s", markersize=8,
                                color="C1", fillstyle="full" if filled else "none")
                axes.annotate(row["point"], (number(row, "int1_gain_db"), number(row, "sndr_db")), fontsize=7,
                              textcoords="offset points", xytext=(4, -10))
        axes.axhline(SNDR_LIMIT_DB, color="C0", linestyle=":", linewidth=0.8)
        error_axes.axhline(DC_LIMIT_PCT, color="C1", linestyle=":", linewidth=0.8)
        axes.legend(handles=axes.get_lines()[:1] + error_axes.get_lines()[:1], fontsize=8, loc="center right")
        save(plt, canvas, out / f"gain_{name}.png")
        table += rows
    return table


def sweep_samples(loaded, out, seed, points):
    """SNDR at -6 dBFS for each parameter file, as over mismatch samples."""
    columns = ["sample", "corner", "file", "sndr_db", "sqnr_db", "noise_snr_db", "noise_resolved", "noise", "status"]
    corners = sorted({corner(path) for path, _ in loaded})
    print(f"sweeps: SNDR at -6 dBFS over {len(loaded)} parameter files at {', '.join(corners)}")
    rows = []
    for index, (path, parameters) in enumerate(loaded, 1):
        row = {"sample": index, "corner": corner(path), "file": str(path)}
        rows.append(attempt(row, lambda: sine_figures(parameters, seed, points)))
        print(f"sweeps:   {index} {path}: SNDR {row.get('sndr_db', '-')} dB, {row['status']}")
    write_csv(out / "samples.csv", columns, rows)

    # Report the spread
    values = np.array([number(row, "sndr_db") for row in rows])
    finite = values[np.isfinite(values)]
    if finite.size:
        print(f"sweeps: SNDR over {finite.size} samples: mean {finite.mean():.2f} dB, lowest {finite.min():.2f} dB, "
              f"{int(np.sum(finite < SNDR_LIMIT_DB))} below {SNDR_LIMIT_DB} dB")

    plt, canvas, axes = figure(f"SNDR at -6 dBFS over {len(rows)} parameter files, {', '.join(corners)}, model",
                               "Sample", "SNDR (dB)")
    axes.plot(range(1, len(rows) + 1), values, "o", markersize=4)
    axes.axhline(SNDR_LIMIT_DB, color="gray", linestyle=":", linewidth=0.8)
    save(plt, canvas, out / "samples.png")
    return rows


def best_ratio(rows):
    """The resonator ratio whose lowest SNDR over the corners is highest, and that SNDR.

    rows holds one dict per corner and ratio with ratio and sndr_db, and a ratio missing at any corner is not chosen.
    """
    corners = {row["corner"] for row in rows}
    worst = {}
    for ratio in {row["ratio"] for row in rows}:
        values = [row["sndr_db"] for row in rows if row["ratio"] == ratio]
        if len(values) == len(corners) and all(math.isfinite(value) for value in values):
            worst[ratio] = min(values)
    if not worst:
        raise ValueError("no resonator ratio has an SNDR at every corner")
    ratio = max(worst, key=lambda key: (worst[key], -key))
    return ratio, worst[ratio]


def sweep_resonator(loaded, out, seed, points, seeds=RATIO_SEEDS):
    """Mean SNDR at -6 dBFS against the resonator's g at each corner, with the measured DAC edges and equal ones."""
    columns = ["corner", "file", "edges", "ratio", "zero_hz", "sndr_db", "lowest_db", "noise", "status"]
    table = []
    for path, parameters in loaded:
        name = corner(path)
        print(f"sweeps: SNDR against g at {name}, {len(RATIOS)} ratios, {seeds} seeds of {points} points, from {path}")
        for edges in ("measured", "equal"):
            base = parameters if edges == "measured" else dataclasses.replace(parameters, dac_rise_s=parameters.dac_fall_s)
            for ratio in RATIOS:
                case = dataclasses.replace(base, int1_resonator_per_s=model.resonator_for_ratio(base, ratio))
                row = {"corner": name, "file": str(path), "edges": edges, "ratio": ratio}

                # Average over seeds, because one draw of the chaotic loop scatters by a few tenths of a dB
                def figures():
                    values = [model.measure_sine(case, seed + index, points=points).sndr_db for index in range(seeds)]
                    zero = model.zero_hz(case) if ratio > 0 else 0.0
                    return {"zero_hz": f"{zero:.0f}", "sndr_db": f"{np.mean(values):.3f}", "lowest_db": f"{min(values):.3f}",
                            "noise": model.NOISE_NOTE}

                table.append(attempt(row, figures))
                print(f"sweeps:   {edges} edges, g = {ratio:g}: mean SNDR {row.get('sndr_db', '-')} dB, {row['status']}")
    write_csv(out / "resonator.csv", columns, table)

    # Pick the ratio with the best worst corner, for each kind of edge
    for edges in ("measured", "equal"):
        rows = [{"corner": row["corner"], "ratio": row["ratio"], "sndr_db": number(row, "sndr_db")}
                for row in table if row["edges"] == edges]
        try:
            ratio, worst = best_ratio(rows)
            print(f"sweeps: with {edges} edges g = {ratio:g} gives the best worst corner, {worst:.2f} dB")
        except ValueError as error:
            print(f"sweeps: with {edges} edges {error}")

    # Plot each corner's curves
    plt, canvas, axes = figure("SNDR at -6 dBFS against the resonator's g, model", "g", "SNDR (dB)")
    for index, (path, _) in enumerate(loaded):
        name = corner(path)
        for edges, style in (("measured", "o-"), ("equal", "s--")):
            rows = [row for row in table if row["corner"] == name and row["edges"] == edges]
            axes.plot([row["ratio"] for row in rows], [number(row, "sndr_db") for row in rows], style, markersize=3,
                      color=f"C{index}", label=f"{name}, {edges} edges")
    axes.axhline(SNDR_LIMIT_DB, color="gray", linestyle=":", linewidth=0.8)
    axes.legend(fontsize=7)
    save(plt, canvas, out / "resonator.png")
    return table


def record_unread(out, name, failures):
    """Record the files that did not read beside the sweep's own results, and clear an earlier record."""
    record = out / f"{name}_unread.csv"
    if failures:
        write_csv(record, ["file", "status"],
                  [{"file": str(path), "status": f"failed: {message}"} for path, message in failures])
    elif record.exists():
        record.unlink()


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m tonebit.sweeps", description="long sweeps of the tonebit model")
    parser.add_argument("sweep", choices=("level", "gain", "samples", "resonator"),
                        help="level: SNDR against input level; gain: SNDR and DC error against int1 gain; "
                             "samples: SNDR for each file; resonator: SNDR against the resonator's g")
    parser.add_argument("parameters", nargs="*", help="parameter files, one per corner or sample")
    parser.add_argument("--gmc-off", nargs="+", default=[], metavar="FILE",
                        help="for gain: parameter files with gmc off, matched to the corners by folder")
    parser.add_argument("--out", default="build/sweeps", help="folder for the CSV and PNG files (default build/sweeps)")
    parser.add_argument("--seed", type=int, default=1, help="noise seed (default 1)")
    parser.add_argument("--points", type=int, default=model.SINE_POINTS, help=f"FFT length (default {model.SINE_POINTS})")
    arguments = parser.parse_args(argv)
    if not arguments.parameters:
        sys.exit(f"error: the {arguments.sweep} sweep was given no parameter files")
    if arguments.gmc_off and arguments.sweep != "gain":
        sys.exit("error: --gmc-off applies to the gain sweep only")

    out = Path(arguments.out)
    out.mkdir(parents=True, exist_ok=True)
    start = time.perf_counter()
    print(f"sweeps: {arguments.sweep} over {len(arguments.parameters)} parameter files into {out}")
    print(f"sweeps: {model.NOISE_CAVEAT}")

    # Read every file and record those that fail
    loaded, failures = load(arguments.parameters)
    switched_off, off_failures = load(arguments.gmc_off)
    failures += off_failures
    record_unread(out, arguments.sweep, failures)

    # Run the sweep
    if arguments.sweep == "level":
        rows = sweep_levels(loaded, out, arguments.seed, arguments.points)
    elif arguments.sweep == "gain":
        rows = sweep_gain(loaded, switched_off, out, arguments.seed, arguments.points)
    elif arguments.sweep == "resonator":
        rows = sweep_resonator(loaded, out, arguments.seed, arguments.points) if loaded else []
    else:
        rows = sweep_samples(loaded, out, arguments.seed, arguments.points) if loaded else []
    failed = sum(row["status"] != "ok" for row in rows)

    print(f"sweeps: {arguments.sweep} took {time.perf_counter() - start:.0f} s, "
          f"{len(failures)} files unread and {failed} points failed")
    if failures or failed:
        sys.exit(f"error: the {arguments.sweep} sweep has {len(failures)} unread files and {failed} failed points")


if __name__ == "__main__":
    main()
