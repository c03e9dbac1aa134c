"""Electrical characteristics table from a signoff run's values."""

import argparse
import csv
import math
import sys
from pathlib import Path

from .records import RecordError

CORNERS = ("tt", "ss_cold", "ff_hot")

# Row, what the datasheet calls it, and where its figure comes from
ROWS = (
    ("sndr", "SNDR at -6 dBFS in 250 kHz", "model, block runs with integrator1 extracted"),
    ("function", "SNDR at -6 dBFS in 250 kHz, 2048 points", "transistors, integrator1 extracted"),
    ("dc_transfer", "DC error of the first settled word, -0.75 to +0.75 FS", "transistors, integrator1 extracted"),
    ("dc_transfer_mismatch", "the same over 5 mismatch samples at tt", "transistors, integrator1 extracted"),
    ("model_agreement", "model against transistors on the DC transfer", "model and transistors"),
    ("gain_boost", "gain boost of integrator1 by its transconductor, 10 samples", "transistors, integrator1 extracted"),
    ("net_conductance", "net output conductance of integrator1, 10 samples", "transistors, integrator1 extracted"),
    ("int2_net_conductance", "net output conductance of integrator2, 10 samples", "transistors, integrator1 extracted"),
    ("power", "analog supply power while converting", "transistors, integrator1 extracted"),
    ("powerdown", "supply current in power-down, VDDA and vddd", "transistors, integrator1 extracted"),
    ("powerdown_input", "current through each input pin in power-down", "transistors, integrator1 extracted"),
    ("wake", "bias and output common modes within 1% after pd falls", "transistors, integrator1 extracted"),
    ("int1_phase_margin", "phase margin, integrator1", "transistors, integrator1 extracted"),
    ("int1_cm_phase_margin", "phase margin, ota1 common mode", "transistors, integrator1 extracted"),
    ("int2_cm_phase_margin", "phase margin, ota2 common mode", "transistors, integrator1 extracted"),
    ("startup", "reference current after a slow supply ramp", "transistors"),
)


def read_values(path):
    """Every value of a values.csv, by row and corner."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: no such file")
    found = {}
    with path.open() as source:
        reader = csv.DictReader(source)
        if reader.fieldnames is None or not {"row", "where", "value", "unit"} <= set(reader.fieldnames):
            raise RecordError(f"{path}: not a signoff values.csv")
        for number, record in enumerate(reader, 2):
            try:
                value = float(record["value"])
            except (TypeError, ValueError):
                raise RecordError(f"{path}:{number}: not a number: {record['value']!r}") from None
            if not math.isfinite(value):
                raise RecordError(f"{path}:{number}: not a finite number")
            corner = record["where"].split()[0]
            found.setdefault(record["row"], {"unit": record["unit"], "values": {}})["values"].setdefault(corner, []).append(value)
    return found


def table(found):
    """Markdown rows: each characteristic's lowest, typical and highest value over the corners."""
    lines = ["| Characteristic | Min | Typ | Max | Unit | Source |", "|---|---|---|---|---|---|"]
    for row, name, source in ROWS:
        if row not in found:
            raise RecordError(f"no values of row {row}")
        values = found[row]["values"]
        every = [value for corner in values.values() for value in corner]
        typical = values.get("tt")
        typ = f"{sorted(typical)[len(typical) // 2]:.4g}" if typical else ""
        low, high = (f"{min(every):.4g}", f"{max(every):.4g}") if len(every) > 1 else ("", "")
        lines.append(f"| {name} | {low} | {typ} | {high} | {found[row]['unit']} | {source} |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m tonebit.datasheet", description="electrical characteristics table")
    parser.add_argument("values", help="spec/values.csv of a signoff run of signoff/tonebit.toml")
    arguments = parser.parse_args(argv)
    try:
        print(table(read_values(arguments.values)))
    except RecordError as error:
        sys.exit(f"error: {error}")


if __name__ == "__main__":
    main()
