#!/usr/bin/env python3
"""Device stress of the whole converter: the checks a deck runs, and the figures from their record."""
from __future__ import annotations

import argparse
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

# each checked cell and the ports whose lines drive it; its devices are judged against the
# reference inverters on those lines and on the clock
DRIVERS = {
    "bootstrap": ("smp",),
    "dac_sw": ("hi", "lo"),
    "comparator": ("clkc",),
    "top_reset": ("rt",),
}
CELLS = tuple(DRIVERS)
PLATE = ("dac_sw", "bot")
TOP = "sar_adc"
PAIRS = (("gs", 1, 2), ("gd", 1, 0), ("ds", 0, 2))
RECORD = "stress.dev"
REFERENCE_CELL = "sky130_fd_sc_hd__clkinv_1"
SUPPLIES = ("vdda", "vddd", "vss")


class StressError(Exception):
    """Netlists or a record that can't give the stress figures."""


@dataclass
class Transistor:
    name: str
    nodes: tuple[str, str, str]


def logical_lines(text: str) -> list[str]:
    lines: list[str] = []
    for raw in text.splitlines():
        line = re.sub(r"'[^']*'|\{[^}]*\}", "0", raw.split("$")[0]).rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise StressError("a continuation line opens the netlist")
            lines[-1] += " " + line[1:]
        else:
            lines.append(line.strip())
    return lines


def subckts(text: str) -> dict[str, tuple[list[str], list[list[str]]]]:
    """Each .subckt's ports and body lines, split into words, names in lower case."""
    found: dict[str, tuple[list[str], list[list[str]]]] = {}
    current = None
    for line in logical_lines(text):
        words = line.lower().split()
        if words[0] == ".subckt":
            current = words[1]
            ports = [w for w in words[2:] if "=" not in w]
            found[current] = (ports, [])
        elif words[0] == ".ends":
            current = None
        elif current is not None:
            found[current][1].append(words)
    return found


def transistors(body: list[list[str]]) -> list[Transistor]:
    out = []
    for words in body:
        if words[0].startswith("x"):
            nodes = [w for w in words[1:] if "=" not in w]
            if len(nodes) == 5 and "fet" in nodes[4]:
                out.append(Transistor(words[0], tuple(nodes[:3])))
    return out


def instances(body: list[list[str]], cells) -> list[tuple[str, str, list[str]]]:
    """(name, cell, nets) of each instance of the given cells."""
    out = []
    for words in body:
        if not words[0].startswith("x"):
            continue
        nets = [w for w in words[1:] if "=" not in w]
        if nets and nets[-1] in cells:
            out.append((words[0], nets[-1], nets[:-1]))
    return out


@dataclass
class Placement:
    """One instance of a checked cell in the top level, its nodes named as the deck sees them."""
    name: str
    cell: str
    nodes: dict[str, str]
    body: list[list[str]]

    def node(self, net: str) -> str:
        return self.nodes.get(net, f"{self.name}.{net}")


def placements(cell_texts: dict[str, str], top_text: str, top_instance: str) -> list[Placement]:
    cells = {}
    for name in CELLS:
        found = subckts(cell_texts[name])
        if name not in found:
            raise StressError(f"no .subckt {name} in its netlist")
        cells[name] = found[name]
        missing = [p for p in DRIVERS[name] if p not in found[name][0]]
        if missing:
            raise StressError(f"{name} has no port {' '.join(missing)}")
    tops = subckts(top_text)
    if TOP not in tops:
        raise StressError(f"no .subckt {TOP} in the top level")
    top_ports, top_body = tops[TOP]

    def top_net(net: str) -> str:
        return net if net in top_ports else f"{top_instance}.{net}"

    placed = instances(top_body, CELLS)
    for cell in CELLS:
        if not any(c == cell for _, c, _ in placed):
            raise StressError(f"the top level places no {cell}")
    out = []
    for inst, cell, nets in placed:
        ports, body = cells[cell]
        if len(nets) != len(ports):
            raise StressError(f"{inst}: {len(nets)} nets for the {len(ports)} ports of {cell}")
        nodes = {port: top_net(net) for port, net in zip(ports, nets)}
        out.append(Placement(f"{top_instance}.{inst}", cell, nodes, body))
    return out


def device_checks(placed: list[Placement]):
    out = []
    for inst in placed:
        devices = transistors(inst.body)
        if not devices:
            raise StressError(f"{inst.cell} has no transistors")
        for dev in devices:
            nodes = [inst.node(n) for n in dev.nodes]
            for pair, a, b in PAIRS:
                out.append((f"{inst.name}.{dev.name}", pair, nodes[a], nodes[b]))
    return out


def checks(cell_texts: dict[str, str], top_text: str, top_instance: str):
    """(device, pair, node a, node b) for every transistor of the checked cells in the top level."""
    return device_checks(placements(cell_texts, top_text, top_instance))


def judged_lines(placed: list[Placement], clock: str) -> list[tuple[str, str, tuple[str, ...]]]:
    """(instance, cell, lines) of each instance: the nodes on its driving ports, then the clock.
    A port tied to a supply carries no edge, so it gets no line."""
    out = []
    for inst in placed:
        lines = []
        for port in DRIVERS[inst.cell]:
            node = inst.nodes[port]
            if node not in SUPPLIES + ("0", "gnd") and node not in lines:
                lines.append(node)
        if clock not in lines:
            lines.append(clock)
        out.append((inst.name, inst.cell, tuple(lines)))
    return out


def reference_inverters(judged, clock: str) -> list[tuple[str, str, str]]:
    """(name, input, rail) of each reference inverter: the clock on each rail, and every other
    line that drives a checked cell on the logic's rail."""
    refs = [(f"ref_{clock}_a", clock, "vdda"), (f"ref_{clock}_d", clock, "vddd")]
    seen = {clock}
    for _, _, lines in judged:
        for node in lines:
            if node not in seen:
                seen.add(node)
                refs.append((f"ref_{node.split('.')[-1]}", node, "vddd"))
    names = [name for name, _, _ in refs]
    if len(set(names)) != len(names):
        raise StressError("two reference inverters share a name")
    return refs


def plate_nodes(placed: list[Placement]) -> list[str]:
    cell, port = PLATE
    found = []
    for inst in placed:
        if inst.cell == cell and inst.nodes[port] not in found:
            found.append(inst.nodes[port])
    if not found:
        raise StressError(f"the top level places no {cell} with a {port} plate")
    return found


def voltage(node: str) -> str:
    return "0" if node in ("0", "gnd") else f"v({node})"


def reference_block(refs) -> list[str]:
    """The reference inverters, each loaded like an output of the converter."""
    lines = ["* reference inverters of the kit's cells"]
    for name, node, rail in refs:
        lines.append(f"x{name} {node} vss vss {rail} {rail} {name} {REFERENCE_CELL}")
        lines.append(f"c{name} {name} 0 5f")
    return lines


def reference_checks(refs) -> list[tuple[str, str, str, str]]:
    """(reference, pair, node a, node b): both devices of each inverter."""
    out = []
    for name, node, rail in refs:
        out += [(name, "gs_p", node, rail), (name, "gd", node, name), (name, "ds_p", name, rail),
                (name, "gs_n", node, "vss"), (name, "ds_n", name, "vss")]
    return out


def control_block(items, refs=(), judged=(), plates=()) -> str:
    """The reference inverters, .save cards for the nodes, then a .control block that writes the
    rails' and references' peaks, each instance's lines, each device pair's peak and each plate's
    range to the record."""
    refs = list(refs)
    ref_items = reference_checks(refs)
    line_of = {name: node for name, node, _ in refs}
    rails = [("vdda", "vdda", "vss"), ("vddd", "vddd", "vss")]
    nodes = {n for _, _, a, b in list(items) + ref_items for n in (a, b)}
    nodes |= {n for _, a, b in rails for n in (a, b)} | set(plates)
    nodes = sorted(n for n in nodes if n not in ("0", "gnd"))
    lines = ["* generated by tools/stress.py from the cell netlists and the top level"]
    if refs:
        lines += reference_block(refs)
    for i in range(0, len(nodes), 8):
        lines.append(".save " + " ".join(f"v({n})" for n in nodes[i:i + 8]))
    lines.append(".control")
    written = 0

    def record(text: str) -> None:
        nonlocal written
        lines.append(f"echo \"{text}\" {'>>' if written else '>'} {RECORD}")
        written += 1

    for name, a, b in rails:
        lines.append(f"let rail_{name} = vecmax({voltage(a)} - {voltage(b)})")
        record(f"rail {name} $&rail_{name}")
    for number, (name, pair, a, b) in enumerate(ref_items):
        lines.append(f"let ref{number} = vecmax(abs({voltage(a)} - {voltage(b)}))")
        record(f"ref {name} {line_of[name]} {pair} $&ref{number}")
    for name, cell, judged_by in judged:
        record(f"inst {name} {cell} {' '.join(judged_by)}")
    # a vector of its own for each check, so that one that fails can't print the last one's value
    for number, (device, pair, a, b) in enumerate(items):
        if a == b:
            record(f"dev {device} {pair} 0")
            continue
        lines.append(f"let peak{number} = vecmax(abs({voltage(a)} - {voltage(b)}))")
        record(f"dev {device} {pair} $&peak{number}")
    for number, node in enumerate(plates):
        lines.append(f"let low{number} = vecmin({voltage(node)})")
        lines.append(f"let high{number} = vecmax({voltage(node)})")
        lines.append(f"echo \"plate {node} lowest $&low{number} highest $&high{number}\"")
        record(f"plate {node} $&low{number} $&high{number}")
    lines.append(f"echo \"end {written}\" >> {RECORD}")
    lines.append(".endc")
    return "\n".join(lines) + "\n"


@dataclass
class Record:
    rails: dict[str, float]
    references: dict[str, tuple[str, float]]
    instances: dict[str, tuple[str, tuple[str, ...]]]
    devices: list[tuple[str, str, float]]
    plates: list[tuple[str, float, float]]


def read_record(path) -> Record:
    p = Path(path)
    if not p.is_file():
        raise StressError(f"{p}: no such record")
    rec = Record({}, {}, {}, [], [])
    seen_devices, seen_refs = set(), set()
    count = 0
    end = None
    for number, line in enumerate(p.read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if end is not None:
            raise StressError(f"{p}:{number}: a line after the end line")
        try:
            if words[0] == "rail" and len(words) == 3 and words[1] not in rec.rails:
                rec.rails[words[1]] = peak(words[2])
            elif words[0] == "ref" and len(words) == 5 and (words[1], words[3]) not in seen_refs:
                seen_refs.add((words[1], words[3]))
                name, node, value = words[1], words[2], peak(words[4])
                old_node, old = rec.references.get(name, (node, value))
                if old_node != node:
                    raise ValueError("a reference on two lines")
                rec.references[name] = (node, max(old, value))
            elif words[0] == "inst" and len(words) >= 4 and words[1] not in rec.instances:
                if words[2] not in DRIVERS:
                    raise ValueError("a cell that is not checked")
                rec.instances[words[1]] = (words[2], tuple(words[3:]))
            elif words[0] == "dev" and len(words) == 4 and (words[1], words[2]) not in seen_devices:
                seen_devices.add((words[1], words[2]))
                rec.devices.append((words[1], words[2], peak(words[3])))
            elif words[0] == "plate" and len(words) == 4:
                low, high = float(words[2]), float(words[3])
                if not -100 < low <= high < 100:
                    raise ValueError("a plate's range out of order or absurd")
                rec.plates.append((words[1], low, high))
            elif words[0] == "end" and len(words) == 2:
                end = int(words[1])
            else:
                raise ValueError("unknown line")
        except ValueError:
            raise StressError(f"{p}:{number}: unreadable line {line!r}") from None
        if end is None:
            count += 1
    if end is None:
        raise StressError(f"{p}: no end line, the checks did not all run")
    if end != count:
        raise StressError(f"{p}: {count} lines, the end line says {end}")
    if not rec.rails or not rec.references or not rec.devices or not rec.plates:
        raise StressError(f"{p}: needs rail, reference, device and plate lines")

    lines = {node for node, _ in rec.references.values()}
    checked = set()
    for name, (cell, judged_by) in rec.instances.items():
        bare = [node for node in judged_by if node not in lines]
        if bare:
            raise StressError(f"{p}: {name} is driven by {' '.join(bare)}, which has no reference")
        checked.add(cell)
    missing = [cell for cell in CELLS if cell not in checked]
    if missing:
        raise StressError(f"{p}: no instance of {' '.join(missing)}")
    owners = set()
    for device, _, _ in rec.devices:
        owner = device.rpartition(".")[0]
        if owner not in rec.instances:
            raise StressError(f"{p}: {device} belongs to no instance of the record")
        owners.add(owner)
    empty = [name for name in rec.instances if name not in owners]
    if empty:
        raise StressError(f"{p}: no devices of {' '.join(empty)}")
    return rec


def peak(word: str) -> float:
    value = float(word)
    if not 0 <= value < 100:
        raise ValueError("a peak voltage is negative, not a number or absurd")
    return value


@dataclass
class Judged:
    device: str
    pair: str
    peak: float
    instance: str
    cell: str
    references: tuple[str, ...]
    reference: str
    reference_peak: float
    allowance: float

    @property
    def stress(self) -> float:
        return self.peak - self.allowance


@dataclass
class Figures:
    rail_peak: float
    devices: list[Judged]
    cells: dict[str, Judged]
    plates: list[tuple[str, float, float]]

    @property
    def worst(self) -> Judged:
        return max(self.cells.values(), key=lambda j: j.stress)

    @property
    def stress(self) -> float:
        return self.worst.stress

    @property
    def plate_min(self) -> tuple[str, float]:
        node, low, _ = min(self.plates, key=lambda p: p[1])
        return node, low

    @property
    def plate_max(self) -> tuple[str, float]:
        node, _, high = max(self.plates, key=lambda p: p[2])
        return node, high


def figures(rec: Record) -> Figures:
    """Each device less the overshoot of the largest reference on its own instance's lines."""
    rail_peak = max(rec.rails.values())
    judged = []
    for device, pair, value in rec.devices:
        instance = device.rpartition(".")[0]
        cell, lines = rec.instances[instance]
        refs = tuple(name for name, (node, _) in rec.references.items() if node in lines)
        reference = max(refs, key=lambda name: rec.references[name][1])
        reference_peak = rec.references[reference][1]
        judged.append(Judged(device, pair, value, instance, cell, refs, reference, reference_peak,
                             max(0.0, reference_peak - rail_peak)))
    cells = {}
    for cell in CELLS:
        cells[cell] = max((j for j in judged if j.cell == cell), key=lambda j: j.stress)
    return Figures(rail_peak, judged, cells, rec.plates)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__)
    sub = ap.add_subparsers(dest="command", required=True)
    gen = sub.add_parser("checks", help="write the deck's include of saves and checks")
    gen.add_argument("--netlists", type=Path, default=Path("build/xschem"))
    gen.add_argument("--top", type=Path, default=Path("spice/sar_adc.spice"))
    gen.add_argument("--instance", default="xadc", help="the deck's name for the top level")
    gen.add_argument("--clock", default="clk", help="the deck's clock node, for the references")
    gen.add_argument("--out", type=Path, required=True)
    judge = sub.add_parser("figures", help="print the stress figures from a run's record")
    judge.add_argument("--record", type=Path, default=Path(RECORD),
                       help="relative paths are taken in $SIGNOFF_DIR when it is set")
    judge.add_argument("--list", type=int, default=5, help="devices listed after the worst")
    a = ap.parse_args(argv)
    try:
        if a.command == "checks":
            texts = {}
            for cell in CELLS:
                path = a.netlists / f"{cell}.spice"
                if not path.is_file():
                    raise StressError(f"{path}: no such netlist")
                texts[cell] = path.read_text()
            if not a.top.is_file():
                raise StressError(f"{a.top}: no such netlist")
            placed = placements(texts, a.top.read_text(), a.instance.lower())
            judged = judged_lines(placed, a.clock.lower())
            refs = reference_inverters(judged, a.clock.lower())
            block = control_block(device_checks(placed), refs, judged, plate_nodes(placed))
            a.out.parent.mkdir(parents=True, exist_ok=True)
            a.out.write_text(block)
            return 0
        record = a.record
        if not record.is_absolute() and os.environ.get("SIGNOFF_DIR"):
            record = Path(os.environ["SIGNOFF_DIR"]) / record
        f = figures(read_record(record))
    except StressError as exc:
        print(f"stress: error: {exc}", file=sys.stderr)
        return 2

    for j in sorted(f.devices, key=lambda j: j.stress, reverse=True)[:a.list]:
        print(f"stress: {j.device} {j.pair} {j.peak:.4f} V less {j.allowance:.4f} V "
              f"({j.reference}) = {j.stress:.4f} V")
    for cell, j in f.cells.items():
        print(f"stress: {cell} worst {j.device} {j.pair} {j.peak:.4f} V, judged against "
              f"{j.reference} at {j.reference_peak:.4f} V of {', '.join(j.references)}")
    for node, low, high in f.plates:
        print(f"stress: plate {node} lowest {low:.4f} V, highest {high:.4f} V")
    worst = f.worst
    print(f"stress: worst device {worst.device} {worst.pair}")
    print(f"rail_peak_v = {f.rail_peak:.4f}")
    print(f"reference_v = {worst.reference_peak:.4f}")
    print(f"reference_overshoot_v = {worst.allowance:.4f}")
    print(f"worst_v = {worst.peak:.4f}")
    for cell, j in f.cells.items():
        print(f"stress_{cell}_v = {j.stress:.4f}")
    print(f"stress_v = {f.stress:.4f}")
    print(f"plate_min_v = {f.plate_min[1]:.4f}")
    print(f"plate_max_v = {f.plate_max[1]:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
