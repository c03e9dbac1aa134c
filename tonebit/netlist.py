"""Subcircuit edits for probed netlists."""

import re
from pathlib import Path


class NetlistError(ValueError):
    """A netlist that lacks a subcircuit, instance or net that an edit needs."""


def _words(line):
    """The words of a logical line, without its inline comment."""
    return re.split(r"\s[$;]", line, maxsplit=1)[0].split()


def _is_parameter(word):
    return "=" in word or word.lower() == "params:"


class Subcircuit:
    """One .subckt block, kept as logical lines."""

    def __init__(self, header, body):
        words = _words(header)
        if len(words) < 2:
            raise NetlistError(f"subcircuit header without a name: {header!r}")
        self.name = words[1].lower()
        self.ports = [word.lower() for word in words[2:] if not _is_parameter(word)]
        self.header = header
        self.body = list(body)

    def __eq__(self, other):
        return isinstance(other, Subcircuit) and self.lines() == other.lines()

    def lines(self):
        return [self.header] + self.body + [f".ends {self.name}"]

    def _find(self, instance):
        for index, line in enumerate(self.body):
            words = _words(line)
            if words and words[0].lower() == instance.lower():
                return index, words
        raise NetlistError(f"subcircuit {self.name} has no instance {instance}")

    def instance_names(self):
        return {words[0].lower() for words in map(_words, self.body) if words and not words[0].startswith((".", "*"))}

    def nets(self):
        """Every word that can name a net, which is more than the nets and is used only to avoid clashes."""
        found = set(self.ports)
        for words in map(_words, self.body):
            if words and not words[0].startswith((".", "*")):
                found.update(word.lower() for word in words[1:] if not _is_parameter(word))
        return found

    def instances_of(self, subcircuit):
        """Names of the X instances of a subcircuit, in order."""
        names = []
        for words in map(_words, self.body):
            if not words or not words[0].lower().startswith("x"):
                continue
            nodes = [word for word in words[1:] if not _is_parameter(word)]
            if nodes and nodes[-1].lower() == subcircuit.lower():
                names.append(words[0].lower())
        return names

    def rename_pin(self, instance, position, net, new_net):
        """Connect node position (1 is the first node) of an instance to new_net, checking that it was net."""
        index, words = self._find(instance)
        if position < 1 or position >= len(words) or words[position].lower() != net.lower():
            found = words[position] if 0 < position < len(words) else "missing"
            raise NetlistError(f"node {position} of {instance} in {self.name} is {found}, not {net}")
        words[position] = new_net
        self.body[index] = " ".join(words)

    def insert_probe(self, tag, driver, load):
        """Add a Tian probe between two nets, both injections off.

        The voltage source drives load from driver and its current flows from load to driver; the
        current source feeds driver. tonebit.loopgain.return_ratio expects exactly these senses.
        """
        nets = self.nets()
        for net in (driver, load):
            if net.lower() not in nets:
                raise NetlistError(f"subcircuit {self.name} has no net {net}")
        names = self.instance_names()
        voltage, current = f"vprobe_{tag}", f"iprobe_{tag}"
        for name in (voltage, current):
            if name in names:
                raise NetlistError(f"subcircuit {self.name} already has an instance {name}")
        self.body += [f"{voltage} {load} {driver} dc 0 ac 0", f"{current} 0 {driver} dc 0 ac 0"]
        return voltage, current

    def break_net(self, pins, net, new_net):
        """Move the given (instance, position) pins from net to a new net of their own."""
        if new_net.lower() in self.nets():
            raise NetlistError(f"subcircuit {self.name} already has a net {new_net}")
        if net.lower() not in self.nets():
            raise NetlistError(f"subcircuit {self.name} has no net {net}")
        for instance, position in pins:
            self.rename_pin(instance, position, net, new_net)


class Netlist:
    """A SPICE netlist as top-level lines and subcircuits, in their order."""

    def __init__(self, text):
        self.items = []
        block = None
        for line in _logical_lines(text):
            words = _words(line)
            keyword = words[0].lower() if words else ""
            if keyword == ".subckt":
                if block is not None:
                    raise NetlistError(f"subcircuit {block[0]!r} holds another subcircuit")
                block = (line, [])
            elif keyword == ".ends":
                if block is None:
                    raise NetlistError(".ends without .subckt")
                self.items.append(Subcircuit(*block))
                block = None
            elif block is not None:
                block[1].append(line)
            else:
                self.items.append(line)
        if block is not None:
            raise NetlistError(f"subcircuit {block[0]!r} has no .ends")

    @classmethod
    def read(cls, path):
        path = Path(path)
        if not path.is_file():
            raise NetlistError(f"{path}: no such file")
        return cls(path.read_text(errors="replace"))

    def definitions(self, name):
        """Every definition of a subcircuit; several must be equal, because the simulator keeps only one."""
        found = [item for item in self.items if isinstance(item, Subcircuit) and item.name == name.lower()]
        if not found:
            raise NetlistError(f"the netlist has no subcircuit {name}")
        if any(item != found[0] for item in found[1:]):
            raise NetlistError(f"the netlist has {len(found)} different definitions of subcircuit {name}")
        return found

    def edit(self, name, change):
        """Apply change to every definition of a subcircuit and return what it returned for the first."""
        results = [change(item) for item in self.definitions(name)]
        return results[0]

    def text(self):
        lines = []
        for item in self.items:
            lines += item.lines() if isinstance(item, Subcircuit) else [item]
        return "\n".join(lines) + "\n"


def _logical_lines(text):
    """Lines with their '+' continuations joined."""
    lines = []
    for line in text.splitlines():
        stripped = line.strip()
        if stripped.startswith("+") and lines and not lines[-1].lstrip().startswith("*"):
            lines[-1] += " " + stripped[1:].strip()
        elif stripped:
            lines.append(line.rstrip())
    return lines
