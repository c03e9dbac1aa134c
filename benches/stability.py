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


def deck(header, cells, loops):
    lines = [
        "stability: loop gain of both integrators",
        f".include {header}",
        f".include {cells}",
        "",
        "* supplies and bias",
        "vdda vdda 0 {vdd}",
        "vpd pd 0 0",
        "vrst rst 0 0",
        "vgc gcen 0 {vdd}",
        "xbias pd ib1 ib2 vcm vdda 0 bias",
        "",
        "* input and feedback sources, 100 Ohm per side",
        "vin vin 0 0",
        "vdac vdac 0 0",
        "vmid mid 0 {vdd/2}",
        "ein1 sp mid vin 0 0.5",
        "ein2 sn mid vin 0 -0.5",
        "edac1 dsp mid vdac 0 0.5",
        "edac2 dsn mid vdac 0 -0.5",
        "rs1 sp inp 100",
        "rs2 sn inn 100",
        "rd1 mid dp 100",
        "rd2 mid dn 100",
        "rd3 dsp dq 100",
        "rd4 dsn dr 100",
        "",
        "* first integrator, loaded by the second, with its taps open",
        "xint1 inp inn dp dn tp tn y1p y1n vcm ib1 gcen rst pd vdda 0 integrator1",
        "xint2 y1p y1n dq dr y2p y2n vcm ib2 gcen rst pd vdda 0 integrator2",
        "",
        ".control",
        "set wr_vecnames",
        "set wr_singlescale",
        "",
        "* balance the first integrator, then the second",
        "dc vin -0.05 0.05 0.0002",
        "meas dc offset1 when v(y1p)=v(y1n)",
        "set offset1 = $&offset1",
        "alter vin dc = offset1",
        "dc vdac -0.2 0.2 0.0005",
        "meas dc offset2 when v(y2p)=v(y2n)",
        "set offset2 = $&offset2",
        "alter vdac dc = offset2",
        "op",
        "let cm1 = (v(y1p)+v(y1n))/2",
        "let cm2 = (v(y2p)+v(y2n))/2",
        "let out1 = v(y1p)-v(y1n)",
        "let out2 = v(y2p)-v(y2n)",
        'echo "balance $offset1 $offset2 $&cm1 $&cm2 $&out1 $&out2"',
    ]
    for name, probes in loops.items():
        lines += ["", f"* inject the voltage, then the current of loop {name}"]
        for kind, source, record in RUNS:
            lines += [f"alter {source(probe)} = {probe.weight}" for probe in probes]
            lines += [f"ac {SWEEP}", f"wrdata {name}_{kind}.txt " + " ".join(record(probe) for probe in probes)]
            lines += [f"alter {source(probe)} = 0" for probe in probes]
    lines += ["", 'echo "finished"', "", "* print the analysis time for the CI summary", "rusage all", ".endc", "", ".end"]
    return "\n".join(lines) + "\n"


def run(folder, loops):
    """Run the deck and return the balance point."""
    for name in loops:
        for kind, _, _ in RUNS:
            (folder / f"{name}_{kind}.txt").unlink(missing_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT.read_text())
    log = folder / "stability.log"
    with log.open("w") as output:
        result = subprocess.run(["ngspice", "-b", "stability.sp"], cwd=folder, stdout=output, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    lines = [line.strip() for line in text.splitlines() if not line.strip().lower().startswith("warning")]
    errors = [line for line in lines if "error" in line.lower() or "failed" in line.lower()]
    if result.returncode != 0 or errors or "finished" not in text.split():
        detail = errors[0] if errors else f"exit status {result.returncode}"
        raise RuntimeError(f"ngspice failed ({detail}), see {log}")
    for line in text.splitlines():
        words = line.split()
        if words[:1] == ["balance"]:
            try:
                return [float(word) for word in words[1:]]
            except ValueError:
                break
    raise RuntimeError(f"the balance point was not found, see {log}")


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
    (folder / "stability.sp").write_text(deck(header, cells, loops))
    print(f"probed {len(loops)} loops in {cells}", flush=True)

    # Simulate
    try:
        offset1, offset2, cm1, cm2, out1, out2 = run(folder, loops)
    except (RuntimeError, ValueError) as error:
        sys.exit(f"error: {error}")
    print(f"first integrator balanced at {offset1 * 1e3:.3f} mV input, outputs {out1 * 1e3:.2f} mV apart at {cm1:.3f} V", flush=True)
    print(f"second integrator balanced at {offset2 * 1e3:.3f} mV feedback, outputs {out2 * 1e3:.2f} mV apart at {cm2:.3f} V", flush=True)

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
