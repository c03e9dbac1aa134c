"""CPU time of the simulation runs of a sign-off."""

import argparse
import re
import sys
from pathlib import Path

from tonebit.records import RecordError

LOG_NAMES = ("run.log", "stability.log", "stability_*.log", "block_*.log")
PATTERN = re.compile(r"^Total analysis time \(seconds\) = ([0-9.eE+-]+)\s*$", re.M)


def analysis_seconds(path):
    """ngspice's total analysis time of one run log, the last total it printed.

    ngspice adds every analysis of a run to its total, and prints it with `.options acct` at the end of a
    batch run or with `rusage all` from a .control block.
    """
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: no such file")
    found = PATTERN.findall(path.read_text(errors="replace"))
    if not found:
        return None
    try:
        values = [float(text) for text in found]
    except ValueError:
        raise RecordError(f"{path}: garbled analysis time") from None
    if any(value < 0 for value in values):
        raise RecordError(f"{path}: negative analysis time")
    return values[-1]


def run_logs(root):
    """Every run log under a sign-off build folder, in a stable order, the model's block runs included."""
    root = Path(root)
    if not root.is_dir():
        raise RecordError(f"{root}: no such folder")
    logs = sorted(path for name in LOG_NAMES for path in root.rglob(name))
    if not logs:
        raise RecordError(f"{root}: no run logs")
    return logs


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m tonebit.cputime", description="analysis time of every simulation run")
    parser.add_argument("root", help="sign-off build folder, such as build/signoff")
    arguments = parser.parse_args(argv)

    try:
        logs = run_logs(arguments.root)
        total, missing = 0.0, 0
        for log in logs:
            seconds = analysis_seconds(log)
            name = log.parent.relative_to(arguments.root) if log.name in LOG_NAMES else log.relative_to(arguments.root).with_suffix("")
            if seconds is None:
                missing += 1
                print(f"{name}: no analysis time in its log")
            else:
                total += seconds
                print(f"{name}: {seconds:.1f} s")
    except RecordError as error:
        sys.exit(f"error: {error}")

    print(f"runs = {len(logs)}")
    print(f"runs_without_time = {missing}")
    print(f"analysis_time_s = {total:.1f}")


if __name__ == "__main__":
    main()
