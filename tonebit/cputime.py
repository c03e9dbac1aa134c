"""CPU time of the simulation runs of a sign-off."""

import argparse
import re
import sys
from pathlib import Path

from tonebit.records import RecordError

LOG_NAMES = ("run.log", "stability.log", "stability_*.log", "block_*.log")
ANALYSIS = re.compile(r"^Total analysis time \(seconds\) = ([^\s]+)\s*$", re.M)
PROCESS = re.compile(r"process CPU time \(seconds\) ([^\s]+)\s*$", re.M)


def _last_value(path, pattern, what):
    """The last value that a log prints for pattern, or None when it prints none."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: no such file")
    found = pattern.findall(path.read_text(errors="replace"))
    if not found:
        return None
    try:
        values = [float(text) for text in found]
    except ValueError:
        raise RecordError(f"{path}: garbled {what}") from None
    if any(value < 0 for value in values):
        raise RecordError(f"{path}: negative {what}")
    return values[-1]


def analysis_seconds(path):
    """ngspice's total analysis time of one run log, the last total it printed.

    ngspice adds every analysis of a run to its total, and prints it with `.options acct` at the end of a
    batch run or with `rusage all` from a .control block. It counts elapsed time, so on a loaded machine it
    overstates the CPU that the run took.
    """
    return _last_value(path, ANALYSIS, "analysis time")


def process_seconds(path):
    """The user and system CPU of the ngspice process, as the deck's last line prints it from /proc."""
    return _last_value(path, PROCESS, "process CPU time")


def run_logs(root):
    """Every run log under a sign-off build folder, in a stable order, the model's block runs included."""
    root = Path(root)
    if not root.is_dir():
        raise RecordError(f"{root}: no such folder")
    logs = sorted(path for name in LOG_NAMES for path in root.rglob(name))
    if not logs:
        raise RecordError(f"{root}: no run logs")
    return logs


def run_name(log, root):
    """A run's name: its folder under root, or the block run's path without its suffix."""
    relative = log.relative_to(root)
    return relative.parent if log.name in ("run.log", "stability.log") else relative.with_suffix("")


def bench_of(name):
    """The configuration and bench of a run, or the configuration and fault of a fault's runs."""
    parts = Path(name).parts
    if "faults" in parts[:-1]:
        index = parts.index("faults")
        return "/".join(parts[:index + 2])
    if "spec" in parts[:-1]:
        index = parts.index("spec")
        return "/".join(parts[:index] + parts[index + 1:index + 2])
    return str(name)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m tonebit.cputime", description="analysis time and CPU of every simulation run")
    parser.add_argument("root", help="sign-off build folder, such as build/signoff")
    arguments = parser.parse_args(argv)
    root = Path(arguments.root)

    try:
        logs = run_logs(root)
        totals = {"analysis": 0.0, "process": 0.0}
        missing = {"analysis": 0, "process": 0}
        benches = {}
        for log in logs:
            name = run_name(log, root)
            figures = {"analysis": analysis_seconds(log), "process": process_seconds(log)}
            text = []
            for kind, label in (("analysis", "analysis"), ("process", "process CPU")):
                if figures[kind] is None:
                    missing[kind] += 1
                    text.append(f"no {label} time in its log")
                else:
                    totals[kind] += figures[kind]
                    text.append(f"{figures[kind]:.1f} s {label}")
            print(f"{name}: {', '.join(text)}")

            # Add the run to its bench
            bench = benches.setdefault(bench_of(name), {"runs": 0, "process": 0.0, "largest": 0.0})
            bench["runs"] += 1
            bench["process"] += figures["process"] or 0.0
            bench["largest"] = max(bench["largest"], figures["process"] or 0.0)
    except RecordError as error:
        sys.exit(f"error: {error}")

    # Sum each bench, its largest run first among equals
    print("process CPU of each bench (runs, total, largest run):")
    for bench, figures in sorted(benches.items(), key=lambda item: (-item[1]["process"], item[0])):
        print(f"{bench}: {figures['runs']} runs, {figures['process'] / 60:.1f} CPU-min, largest run {figures['largest'] / 60:.1f} CPU-min")
    print(f"runs = {len(logs)}")
    print(f"runs_without_time = {missing['analysis']}")
    print(f"runs_without_cpu = {missing['process']}")
    print(f"analysis_time_s = {totals['analysis']:.1f}")
    print(f"process_cpu_s = {totals['process']:.1f}")


if __name__ == "__main__":
    main()
