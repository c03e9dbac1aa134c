"""Flat simulation netlist of a drawn cell from Magic's hierarchical extraction."""

import argparse
import math
import re
import sys
from collections import defaultdict
from dataclasses import dataclass, field
from pathlib import Path

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?$", re.IGNORECASE)
MOSFET_PARAMETERS = {"w", "l", "ad", "as", "pd", "ps"}
AREA_PARAMETERS = ("ad", "as", "pd", "ps")


class ExtractionError(ValueError):
    """A netlist that this flattening can't read."""


def number(text):
    """A SPICE number with its scale suffix."""
    match = NUMBER.match(text.strip())
    if not match:
        raise ExtractionError(f"not a number: {text!r}")
    value = float(match.group(1))
    return value * SUFFIXES[match.group(2).lower()] if match.group(2) else value


def format_number(value):
    return f"{value:.6g}"


@dataclass
class Subcircuit:
    name: str
    ports: list
    lines: list = field(default_factory=list)


@dataclass
class Device:
    """One kit device after flattening, with the generator cell it came from."""

    model: str
    nodes: tuple
    parameters: dict
    fingers_in_cell: int

    @property
    def is_mosfet(self):
        return "fet" in self.model


def logical_lines(text):
    """Lines with their '+' continuations joined, comments and blanks dropped."""
    lines = []
    for line in text.splitlines():
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise ExtractionError("continuation line with nothing to continue")
            lines[-1] += " " + stripped[1:].strip()
        else:
            lines.append(stripped)
    return lines


def parse(text):
    """Subcircuits of a netlist by name."""
    subcircuits = {}
    current = None
    for line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None or len(words) < 2:
                raise ExtractionError(f"unexpected subcircuit header: {line!r}")
            current = Subcircuit(words[1], words[2:])
        elif keyword == ".ends":
            if current is None:
                raise ExtractionError(".ends outside a subcircuit")
            subcircuits[current.name] = current
            current = None
        elif keyword == ".end":
            continue
        elif current is None:
            raise ExtractionError(f"line outside a subcircuit: {line!r}")
        else:
            current.lines.append(words)
    if current is not None:
        raise ExtractionError(f"subcircuit {current.name} has no .ends")
    return subcircuits


def split_element(words):
    """Nodes, model and parameters of an X line."""
    positional = [word for word in words[1:] if "=" not in word]
    parameters = {}
    for word in words[1:]:
        if "=" in word:
            name, value = word.split("=", 1)
            parameters[name.lower()] = number(value)
    if not positional:
        raise ExtractionError(f"element without nodes: {' '.join(words)}")
    return positional[:-1], positional[-1], parameters


def flatten(subcircuits, top):
    """Kit devices and capacitors of the top cell with every generator cell expanded.

    Capacitors come back as (node, node, farads). The coupling that Magic extracts between a MIM
    capacitor's own two plates inside its cell is dropped, because the kit's cap_mim_m3_1 model
    already holds the plate capacitance.
    """
    if top not in subcircuits:
        raise ExtractionError(f"no subcircuit {top}")
    devices, capacitors = [], []

    def read_capacitor(words, rename, skip_pair):
        if len(words) != 4:
            raise ExtractionError(f"capacitor line not of the form C a b value: {' '.join(words)}")
        first, second = rename(words[1]), rename(words[2])
        if frozenset((first, second)) == skip_pair or first == second:
            return
        capacitors.append((first, second, number(words[3])))

    # Expand the generator cells placed in the top cell
    for words in subcircuits[top].lines:
        kind = words[0][0].lower()
        if kind == "c":
            read_capacitor(words, lambda node: node, None)
            continue
        if kind != "x":
            raise ExtractionError(f"unexpected element in {top}: {' '.join(words)}")
        nodes, model, parameters = split_element(words)
        cell = subcircuits.get(model)
        if cell is None:
            devices.append(Device(model, tuple(nodes), parameters, 1))
            continue
        if parameters or len(nodes) != len(cell.ports):
            raise ExtractionError(f"instance {words[0]} does not fit the ports of {model}")
        mapping = dict(zip(cell.ports, nodes))

        def rename(node, instance=words[0], mapping=mapping):
            return mapping.get(node, f"{instance}_{node}")

        inner = [split_element(line) for line in cell.lines if line[0][0].lower() == "x"]
        if any(inner_model in subcircuits for _, inner_model, _ in inner):
            raise ExtractionError(f"cell {model} holds further cells; only one level of generator cells is read")
        skip_pair = None
        for inner_nodes, inner_model, inner_parameters in inner:
            renamed = tuple(rename(node) for node in inner_nodes)
            if "cap_mim" in inner_model:
                skip_pair = frozenset(renamed[:2])
            devices.append(Device(inner_model, renamed, inner_parameters, len(inner)))
        for line in cell.lines:
            kind = line[0][0].lower()
            if kind == "c":
                read_capacitor(line, rename, skip_pair)
            elif kind != "x":
                raise ExtractionError(f"unexpected element in {model}: {' '.join(line)}")
    return devices, capacitors


def merge_fingers(devices):
    """One line per multi-finger device, with nf, the summed width and the summed junction areas.

    Fingers are merged when they are parallel (same model, gate, bulk, length and finger width, and
    the same pair of source and drain nets) and every one of them comes from a generator cell of more
    than one finger. Single-finger generator cells stay one line each, as the schematic repeats them.
    """
    groups = defaultdict(list)
    single = []
    for device in devices:
        if not device.is_mosfet:
            single.append(device)
            continue
        if len(device.nodes) != 4:
            raise ExtractionError(f"{device.model} with {len(device.nodes)} nodes, not 4")
        unknown = set(device.parameters) - MOSFET_PARAMETERS
        if unknown or not {"w", "l"} <= set(device.parameters):
            raise ExtractionError(f"{device.model} with parameters {sorted(device.parameters)}")
        drain, gate, source, bulk = device.nodes
        key = (device.model, gate, bulk, tuple(sorted((drain, source))), device.parameters["w"], device.parameters["l"])
        groups[key].append(device)

    merged = list(single)
    for (model, gate, bulk, channel, width, length), fingers in groups.items():
        if len(fingers) == 1 or any(finger.fingers_in_cell < 2 for finger in fingers):
            merged.extend(fingers)
            continue
        drain, source = channel
        totals = dict.fromkeys(AREA_PARAMETERS, 0.0)
        for finger in fingers:
            flipped = finger.nodes[0] != drain
            for name in AREA_PARAMETERS:
                side = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}[name] if flipped else name
                totals[name] += finger.parameters.get(side, 0.0)
        parameters = {"w": width * len(fingers), "l": length, "nf": len(fingers), **totals}
        merged.append(Device(model, (drain, gate, source, bulk), parameters, len(fingers)))
    return merged


def merge_capacitors(capacitors):
    """One capacitor per pair of nets, summed exactly, so that the sum does not depend on the input order."""
    parts = defaultdict(list)
    for first, second, value in capacitors:
        parts[tuple(sorted((first, second)))].append(value)
    totals = {pair: math.fsum(values) for pair, values in parts.items()}
    return {pair: value for pair, value in totals.items() if value > 0}


def write(name, ports, devices, capacitors, source):
    """The flat netlist, in an order that depends only on its contents."""
    order = ("w", "l", "nf", "ad", "as", "pd", "ps")
    lines = [f"* {name}, flat extraction with merged fingers", f"* written by tonebit.extraction from {source}", ""]
    lines.append(f".subckt {name} {' '.join(ports)}")
    rows = []
    for device in devices:
        names = sorted(device.parameters, key=lambda key: (order.index(key) if key in order else len(order), key))
        parameters = " ".join(f"{key}={format_number(device.parameters[key])}" for key in names)
        rows.append(f"{' '.join(device.nodes)} {device.model} {parameters}".rstrip())
    for index, row in enumerate(sorted(rows)):
        lines.append(f"X{index} {row}")
    for index, pair in enumerate(sorted(capacitors)):
        lines.append(f"C{index} {pair[0]} {pair[1]} {format_number(capacitors[pair] * 1e15)}f")
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"


def junction_areas(devices):
    """Summed drain and source junction area of every MOSFET net, in um2."""
    areas = defaultdict(float)
    for device in devices:
        if device.is_mosfet:
            drain, _, source, _ = device.nodes
            areas[drain] += device.parameters.get("ad", 0.0) * device.parameters.get("m", 1.0)
            areas[source] += device.parameters.get("as", 0.0) * device.parameters.get("m", 1.0)
    return areas


def read_flat(text):
    """Devices of a flat netlist with one subcircuit, for the junction-area report."""
    subcircuits = parse(text)
    if len(subcircuits) != 1:
        raise ExtractionError(f"expected one subcircuit, found {len(subcircuits)}")
    (cell,) = subcircuits.values()
    devices = []
    for words in cell.lines:
        if words[0][0].lower() == "x":
            nodes, model, parameters = split_element(words)
            devices.append(Device(model, tuple(nodes), parameters, 1))
    return devices


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    flat = commands.add_parser("flatten", help="write the flat simulation netlist")
    flat.add_argument("netlist", type=Path, help="Magic's hierarchical netlist (ext2spice hierarchy on, merge none)")
    flat.add_argument("--top", required=True)
    flat.add_argument("--out", type=Path, required=True)
    report = commands.add_parser("areas", help="print the junction area of nets")
    report.add_argument("netlist", type=Path)
    report.add_argument("nets", nargs="+")
    arguments = parser.parse_args(argv)

    try:
        text = arguments.netlist.read_text()
        if arguments.command == "flatten":
            subcircuits = parse(text)
            devices, capacitors = flatten(subcircuits, arguments.top)
            merged = merge_fingers(devices)
            summed = merge_capacitors(capacitors)
            arguments.out.write_text(write(arguments.top, subcircuits[arguments.top].ports, merged, summed,
                                           arguments.netlist.name))
            print(f"extraction: {len(devices)} fingers written as {len(merged)} devices, "
                  f"{len(capacitors)} capacitors as {len(summed)}, into {arguments.out}")
        else:
            areas = junction_areas(read_flat(text))
            for net in arguments.nets:
                if net not in areas:
                    raise ExtractionError(f"no MOSFET junction on net {net}")
                print(f"{net} = {areas[net]:.4g} um2")
    except (OSError, ExtractionError) as error:
        print(f"extraction: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
