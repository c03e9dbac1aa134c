"""Stability bench of both integrators."""

import dataclasses
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from tonebit.loopgain import LoopError, phase_margin, read_probe, return_ratio  # noqa: E402
from tonebit.netlist import Netlist, NetlistError, _is_parameter, _words  # noqa: E402
from tonebit.records import RecordError  # noqa: E402

SWEEP = "dec 100 10 10g"
# The kit's own ngspice settings, kept for every deck run outside signoff in benches/.spiceinit
SPICEINIT = Path(__file__).resolve().parent / ".spiceinit"
GATE = 2
# The process CPU of the ngspice run, from /proc, as every bench deck prints it
PROCESS_CPU = 'shell python3 -c "import os; p = os.getppid(); s = open(\'/proc/%d/stat\' % p).read().split(); p = int(s[3]) if s[1] in (\'(sh)\', \'(dash)\', \'(bash)\') else p; s = open(\'/proc/%d/stat\' % p).read().split(); print(\'process CPU time (seconds)\', \'%.2f\' % ((int(s[13]) + int(s[14])) / os.sysconf(\'SC_CLK_TCK\')))"'


@dataclasses.dataclass(frozen=True)
class Probe:
    path: str
    tag: str
    weight: int
    driver: str

    def voltage_source(self):
        return f"@v.{self.path}.vprobe_{self.tag}[acmag]"

    def current_source(self):
        return f"@i.{self.path}.iprobe_{self.tag}[acmag]"

    def driver_voltage(self):
        return f"v({self.path}.{self.driver})"

    def probe_current(self):
        return f"i(v.{self.path}.vprobe_{self.tag})"


RUNS = (
    ("voltage", Probe.voltage_source, Probe.driver_voltage),
    ("current", Probe.current_source, Probe.probe_current),
)


def probe_amplifier(ota):
    ota.break_net([("xm6", GATE)], "cms", "cms_loop")
    ota.insert_probe("cm", "cms", "cms_loop")


def probe_transconductor(gmc):
    gmc.break_net([("xm4", GATE), ("xm5", GATE)], "pg", "pg_loop")
    gmc.insert_probe("cm", "pg", "pg_loop")


def probe_integrator(integrator, amplifier, ports):
    """Break the integrator between its OTA's outputs and the nets that carry the capacitors."""
    amplifiers = integrator.instances_of(amplifier)
    if len(amplifiers) != 1:
        raise NetlistError(f"subcircuit {integrator.name} has {len(amplifiers)} {amplifier} instances, not one")
    for side in ("p", "n"):
        net = f"out{side}"
        if net not in ports:
            raise NetlistError(f"subcircuit {amplifier} has no port {net}")
        integrator.break_net([(amplifiers[0], ports.index(net) + 1)], net, f"{net}_ota")
        integrator.insert_probe(side, f"{net}_ota", net)
    transconductors = integrator.instances_of("gmc")
    if not transconductors:
        raise NetlistError(f"subcircuit {integrator.name} has no gmc instance")
    return amplifiers[0], transconductors


def device_terminals(cell):
    """Name, nodes and model of every X device line of a flat cell."""
    devices = []
    for line in cell.body:
        words = [word for word in _words(line) if not _is_parameter(word)]
        if words and words[0].lower().startswith("x"):
            devices.append((words[0], [word.lower() for word in words[1:-1]], words[-1].lower()))
    return devices


def probe_drawn_integrator(cell):
    """Probe the extracted first integrator, a flat cell, at the same places as the schematic's subcircuits.

    Magic names the devices by number and may swap drain and source, so each pin is found by its model and
    its nets: the OTA's devices on its outputs, the common-mode pair's gates and each gmc unit's load gates.
    """
    devices = device_terminals(cell)

    # Break the OTA's outputs from the capacitors and the reset switches
    for side in ("p", "n"):
        net = f"out{side}"
        pins = []
        for name, nodes, model in devices:
            ends = {1: nodes[0], 3: nodes[2]} if len(nodes) == 4 else {1: nodes[0], 2: nodes[1]}
            other = set(ends.values()) - {net}
            for position, end in ends.items():
                if end != net:
                    continue
                if model.startswith("sky130_fd_pr__nfet_01v8_lvt") and other == {"xota_tail"}:
                    pins.append((name, position))
                elif model.startswith("sky130_fd_pr__pfet_01v8_lvt") and nodes[1] == "xota_pg":
                    pins.append((name, position))
                elif model.startswith("sky130_fd_pr__res_high_po") or (model.startswith("sky130_fd_pr__cap_mim") and other == {"xota_cms"}):
                    pins.append((name, position))
        if len(pins) < 4:
            raise NetlistError(f"subcircuit {cell.name} has only {len(pins)} OTA pins on {net}")
        cell.break_net(pins, net, f"{net}_ota")
        cell.insert_probe(side, f"{net}_ota", net)

    # Break the OTA's common-mode loop at its sense pair's gate
    pins = [(name, GATE) for name, nodes, model in devices if len(nodes) == 4 and nodes[1] == "xota_cms"]
    if not pins:
        raise NetlistError(f"subcircuit {cell.name} has no device gated by xota_cms")
    cell.break_net(pins, "xota_cms", "xota_cms_loop")
    cell.insert_probe("cm", "xota_cms", "xota_cms_loop")

    # Break each gmc unit's common-mode loop at its load gates
    units = {}
    for name, nodes, model in devices:
        if model.startswith("sky130_fd_pr__pfet_01v8_lvt") and len(nodes) == 4 and {nodes[0], nodes[2]} in ({"sump", "vdda"}, {"sumn", "vdda"}):
            units.setdefault(nodes[1], []).append((name, GATE))
    if len(units) != 3:
        raise NetlistError(f"subcircuit {cell.name} has {len(units)} gmc load pairs, not 3")
    transconductors = []
    for number, (gate, pins) in enumerate(sorted(units.items()), 1):
        cell.break_net(pins, gate, f"{gate}_loop")
        cell.insert_probe(f"gmc{number}", gate, f"{gate}_loop")
        transconductors.append((f"gmc{number}", gate))
    return transconductors


def probe_cells(netlist):
    """Insert every probe into the netlist and return the probes of each loop by figure prefix."""
    netlist.definitions("bias")

    # Break the common-mode loops inside the cells
    netlist.edit("gmc", probe_transconductor)

    # Break each integrator, whose instances name the loops
    loops = {}
    for number in (1, 2):
        instance, amplifier = f"xint{number}", f"ota{number}"

        # Probe a drawn integrator, which arrives flat, where its subcircuits were
        integrator = netlist.definitions(f"integrator{number}")[0]
        if not integrator.instances_of(amplifier):
            transconductors = netlist.edit(f"integrator{number}", probe_drawn_integrator)
            loops[f"int{number}"] = [Probe(instance, "p", 1, "outp_ota"), Probe(instance, "n", -1, "outn_ota")]
            loops[f"int{number}_cm"] = [Probe(instance, "cm", 1, "xota_cms")]
            loops[f"gmc{number}_cm"] = [Probe(instance, tag, 1, gate) for tag, gate in transconductors]
            continue

        netlist.edit(amplifier, probe_amplifier)
        ports = netlist.definitions(amplifier)[0].ports
        amplifier, transconductors = netlist.edit(f"integrator{number}", lambda cell: probe_integrator(cell, amplifier, ports))
        loops[f"int{number}"] = [Probe(instance, "p", 1, "outp_ota"), Probe(instance, "n", -1, "outn_ota")]
        loops[f"int{number}_cm"] = [Probe(f"{instance}.{amplifier}", "cm", 1, "cms")]
        loops[f"gmc{number}_cm"] = [Probe(f"{instance}.{name}", "cm", 1, "pg") for name in transconductors]
    return loops


SOURCES = """* supplies and bias
vdda vdda 0 {{vdd}}
vpd pd 0 0
vrst rst 0 0
vgc gcen 0 {{vdd}}
xbias pd ib1 ib2 vcm vdda 0 bias

* input and feedback sources, 100 Ohm per side
vin vin 0 {vin}
vdac vdac 0 {vdac}
vmid mid 0 {{vdd/2}}
ein1 sp mid vin 0 0.5
ein2 sn mid vin 0 -0.5
edac1 dsp mid vdac 0 0.5
edac2 dsn mid vdac 0 -0.5
rs1 sp inp 100
rs2 sn inn 100
rd1 mid dp 100
rd2 mid dn 100
rd3 dsp dq 100
rd4 dsn dr 100

* first integrator, loaded by the second, with its taps open
xint1 inp inn dp dn tp tn y1p y1n vcm ib1 gcen rst pd vdda 0 integrator1
xint2 y1p y1n dq dr y2p y2n vcm ib2 gcen rst pd vdda 0 integrator2
"""

# Nodes that a source of the deck holds, which take no nodeset
HELD = ("vdda", "pd", "rst", "gcen", "vin", "vdac", "mid")

# Balancing source and searched span of each integrator
BALANCES = (("offset1", "vin", "y1", 0.05), ("offset2", "vdac", "y2", 0.2))

# Balance search
TOLERANCE = 1e-10
RESOLUTION = 1e-12
SECANT_WINDOW = 0.05
STEPS = 40
LIMIT = 1e-6
BALANCE_VECTORS = ("lower", "upper", "lower_error", "present", "present_error", "previous", "previous_error",
                   "guess", "secant", "error", "steps", "offset1", "offset2")

# The AC runs' operating point differs from the balance by up to 0.2 uV of Newton tolerance in a mismatch
# sample, and a false state by tenths of a volt, so the check sits between them.
OPERATING_POINT_MATCH = 1e-4


def balance_steps(name, source, output, span):
    """Control lines that find the source value at which an integrator's outputs are equal.

    Each step is a full operating point, so the search bisects the bracket while the outputs are limited and
    takes secant steps once two points lie within the window, where the outputs are nearly linear. The
    solver's rounding leaves some 1e-11 V between the outputs, so the search also ends when the bracket is
    narrower than the resolution.
    """
    error = f"v({output}p)-v({output}n)"
    return [
        f"* balance {output} with {source}",
        f"let lower = {-span}",
        f"let upper = {span}",
        "let steps = 0",
        f"alter {source} dc = lower",
        "op",
        f"let previous_error = {error}",
        "let previous = lower",
        "let lower_error = previous_error",
        f"alter {source} dc = upper",
        "op",
        f"let present_error = {error}",
        "let present = upper",
        "if lower_error * present_error gt 0",
        f'  echo "error: {output}p and {output}n do not cross for {source} from {-span} to {span} V"',
        f"  let steps = {STEPS}",
        "end",
        f"while steps lt {STEPS}",
        "  let guess = (lower + upper) / 2",
        f"  if abs(present_error) lt {SECANT_WINDOW} and abs(previous_error) lt {SECANT_WINDOW} and present_error ne previous_error",
        "    let secant = present - present_error * (present - previous) / (present_error - previous_error)",
        "    if secant gt lower and secant lt upper",
        "      let guess = secant",
        "    end",
        "  end",
        f"  alter {source} dc = guess",
        "  op",
        f"  let error = {error}",
        "  let steps = steps + 1",
        "  let previous = present",
        "  let previous_error = present_error",
        "  let present = guess",
        "  let present_error = error",
        "  if error * lower_error gt 0",
        "    let lower = guess",
        "    let lower_error = error",
        "  else",
        "    let upper = guess",
        "  end",
        f"  if abs(error) le {TOLERANCE} or upper - lower le {RESOLUTION}",
        "    break",
        "  end",
        "end",
        f"if abs(error) gt {LIMIT}",
        f'  echo "error: {output}p and {output}n are still $&error V apart after {STEPS} operating points"',
        "end",
        f"let {name} = guess",
        f"alter {source} dc = {name}",
    ]


def balance_deck(header, cells):
    """Deck that balances both integrators and prints every node voltage of the balanced operating point."""
    lines = [
        "stability: balance of both integrators",
        f".include {header}",
        f".include {cells}",
        ".options klu",
        "",
        SOURCES.format(vin=0, vdac=0),
        ".control",
        "",
        "* keep the search in the constants plot, which every operating point sees",
        "setplot const",
        *(f"let {name} = 0" for name in BALANCE_VECTORS),
    ]
    for name, source, output, span in BALANCES:
        lines += [""] + balance_steps(name, source, output, span)
    lines += [
        "",
        "* the last operating point is the balanced one",
        "set numdgt=15",
        "print all > balance_nodes.txt",
        "let cm1 = (v(y1p)+v(y1n))/2",
        "let cm2 = (v(y2p)+v(y2n))/2",
        "let out1 = v(y1p)-v(y1n)",
        "let out2 = v(y2p)-v(y2n)",
        "print offset1 offset2 cm1 cm2 out1 out2",
        "",
        'echo "finished"',
        "",
        "* print the analysis time and the process CPU for the CI summary",
        "rusage all",
        PROCESS_CPU,
        ".endc",
        "",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def loop_deck(header, cells, loops, offsets, nodesets):
    """Deck that measures every loop at the balanced operating point, which the nodesets give to each AC run."""
    lines = [
        "stability: loop gain of both integrators",
        f".include {header}",
        f".include {cells}",
        f".include {nodesets}",
        ".options klu",
        "",
        SOURCES.format(vin=repr(offsets["offset1"]), vdac=repr(offsets["offset2"])),
        ".control",
        "set wr_vecnames",
        "set wr_singlescale",
        "",
        "* operating point of the AC runs",
        "op",
        "let cm1 = (v(y1p)+v(y1n))/2",
        "let cm2 = (v(y2p)+v(y2n))/2",
        "let out1 = v(y1p)-v(y1n)",
        "let out2 = v(y2p)-v(y2n)",
        "set numdgt=15",
        "print cm1 cm2 out1 out2",
    ]
    for name, probes in loops.items():
        lines += ["", f"* inject the voltage, then the current of loop {name}"]
        for kind, source, record in RUNS:
            lines += [f"alter {source(probe)} = {probe.weight}" for probe in probes]
            lines += [f"ac {SWEEP}", f"wrdata {name}_{kind}.txt " + " ".join(record(probe) for probe in probes)]
            lines += [f"alter {source(probe)} = 0" for probe in probes]
    lines += ["", 'echo "finished"', "", "* print the analysis time and the process CPU for the CI summary", "rusage all", PROCESS_CPU, ".endc", "", ".end"]
    return "\n".join(lines) + "\n"


def printed_values(text, names):
    """Values of the vectors that a control block printed as name = value, by name.

    A print of several vectors names each with its plot, such as const.offset1 or op6.cm1.
    """
    values = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) != 3 or words[1] != "=":
            continue
        name = words[0].lower().rsplit(".", 1)[-1]
        if name in names:
            try:
                values[name] = float(words[2])
            except ValueError:
                raise RecordError(f"garbled value of {words[0]}: {words[2]}") from None
    missing = [name for name in names if name not in values]
    if missing:
        raise RecordError(f"no value printed for {', '.join(missing)}")
    return values


def node_voltages(path):
    """Node voltages of an operating point that ngspice printed with print all, without branches and device nodes."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: no such file")
    voltages = {}
    for line in path.read_text(errors="replace").splitlines():
        words = line.split()
        if not words:
            continue
        if len(words) != 3 or words[1] != "=":
            raise RecordError(f"{path}: garbled line {line.strip()!r}")
        if "#" in words[0]:
            continue
        try:
            voltages[words[0].lower()] = float(words[2])
        except ValueError:
            raise RecordError(f"{path}: garbled voltage of {words[0]}: {words[2]}") from None
    if not voltages:
        raise RecordError(f"{path}: no node voltages")
    return voltages


def nodeset_lines(voltages, held=HELD):
    """A .nodeset line for every node but those a source holds.

    KLU stops with "out of memory" at a nodeset on a node that only sources touch, such as vin, so those
    nodes are left to their sources.
    """
    return [f".nodeset v({node})={value!r}" for node, value in sorted(voltages.items()) if node not in held]


def simulate(folder, deck, log):
    """Run one deck in the run folder and return its log."""
    (folder / ".spiceinit").write_text(SPICEINIT.read_text())
    log = folder / log
    with log.open("w") as output:
        result = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=output, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    lines = [line.strip() for line in text.splitlines() if not line.strip().lower().startswith("warning")]
    errors = [line for line in lines if "error" in line.lower() or "failed" in line.lower()]
    if result.returncode != 0 or errors or "finished" not in text.split():
        detail = errors[0] if errors else f"exit status {result.returncode}"
        raise RuntimeError(f"ngspice failed ({detail}), see {log}")
    return text


def run(folder, header, cells, loops):
    """Balance both integrators, measure every loop there, and return the balance point."""
    for name in loops:
        for kind, _, _ in RUNS:
            (folder / f"{name}_{kind}.txt").unlink(missing_ok=True)
    (folder / "balance_nodes.txt").unlink(missing_ok=True)

    # Balance and keep every node voltage
    (folder / "balance.sp").write_text(balance_deck(header, cells))
    text = simulate(folder, "balance.sp", "stability_balance.log")
    balance = printed_values(text, ("offset1", "offset2", "cm1", "cm2", "out1", "out2"))
    nodesets = folder / "balance_nodesets.spice"
    nodesets.write_text("\n".join(nodeset_lines(node_voltages(folder / "balance_nodes.txt"))) + "\n")

    # Measure every loop from the balanced operating point
    (folder / "stability.sp").write_text(loop_deck(header, cells, loops, balance, nodesets))
    text = simulate(folder, "stability.sp", "stability.log")
    start = printed_values(text, ("cm1", "cm2", "out1", "out2"))
    moved = max(abs(start[name] - balance[name]) for name in start)
    if moved > OPERATING_POINT_MATCH:
        raise RuntimeError(f"the AC runs' operating point is {moved:.3g} V off the balance, see {folder / 'stability.log'}")
    return balance


def judge(folder, name, probes):
    """Phase margin of one loop from its two records."""
    weights = [probe.weight for probe in probes]
    (frequency, voltage), (current_frequency, current) = (
        read_probe(folder / f"{name}_{kind}.txt", [record(probe) for probe in probes], weights) for kind, _, record in RUNS
    )
    if frequency.shape != current_frequency.shape or np.any(frequency != current_frequency):
        raise RecordError(f"the voltage and current runs of loop {name} have different frequencies")
    return phase_margin(frequency, return_ratio(voltage, current))


def main():
    try:
        folder, header, netlist_path = (Path(os.environ[name]) for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"))
    except KeyError as missing:
        sys.exit(f"error: {missing.args[0]} is not set; run this bench through signoff")

    # Probe a copy of the cells
    try:
        netlist = Netlist.read(netlist_path)
        loops = probe_cells(netlist)
    except NetlistError as error:
        sys.exit(f"error: {netlist_path}: {error}")
    cells = folder / "probed_cells.spice"
    cells.write_text(netlist.text())
    print(f"probed {len(loops)} loops in {cells}", flush=True)

    # Simulate
    try:
        balance = run(folder, header, cells, loops)
    except (RuntimeError, RecordError) as error:
        sys.exit(f"error: {error}")
    print(f"first integrator balanced at {balance['offset1'] * 1e3:.3f} mV input, outputs {balance['out1'] * 1e3:.2f} mV apart "
          f"at {balance['cm1']:.3f} V", flush=True)
    print(f"second integrator balanced at {balance['offset2'] * 1e3:.3f} mV feedback, outputs {balance['out2'] * 1e3:.2f} mV apart "
          f"at {balance['cm2']:.3f} V", flush=True)
    print(f"balance residuals {balance['out1']:.3g} V and {balance['out2']:.3g} V", flush=True)

    # Judge each loop
    figures, failures = [], []
    for name, probes in loops.items():
        try:
            margin = judge(folder, name, probes)
        except (RecordError, LoopError) as error:
            print(f"loop {name}: {error}", flush=True)
            failures.append(name)
            continue
        crossings = ", ".join(f"{hz / 1e6:.4g}" for hz in margin.crossings_hz)
        print(f"loop {name}: peak {margin.peak_db:.1f} dB, unity gain at {crossings} MHz, "
              f"margin {margin.phase_margin_deg:.1f} deg at {margin.unity_hz / 1e6:.4g} MHz", flush=True)
        if margin.encirclements < 0:
            print(f"loop {name}: T circles -1 counterclockwise {-margin.encirclements} times, so the circuit "
                  "with this loop broken has unstable poles that the loop must hold", flush=True)
        figures += [(f"{name}_pm_deg", margin.phase_margin_deg), (f"{name}_unity_mhz", margin.unity_hz / 1e6)]

    for name, value in figures:
        print(f"{name} = {value:.6g}")
    if failures:
        sys.exit(f"error: no phase margin for loop {', '.join(failures)}")


if __name__ == "__main__":
    main()
