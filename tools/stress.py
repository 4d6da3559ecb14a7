#!/usr/bin/env python3
"""Device stress of the whole converter: the checks a deck runs, and the figures from their record."""
from __future__ import annotations

import argparse
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

CELLS = ("bootstrap", "dac_sw", "comparator")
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


def checks(cell_texts: dict[str, str], top_text: str, top_instance: str):
    """(device, pair, node a, node b) for every transistor of the checked cells in the top level."""
    cells = {}
    for name in CELLS:
        found = subckts(cell_texts[name])
        if name not in found:
            raise StressError(f"no .subckt {name} in its netlist")
        cells[name] = found[name]
    tops = subckts(top_text)
    if TOP not in tops:
        raise StressError(f"no .subckt {TOP} in the top level")
    top_ports, top_body = tops[TOP]

    def top_net(net: str) -> str:
        return net if net in top_ports else f"{top_instance}.{net}"

    out = []
    placed = instances(top_body, CELLS)
    for cell in CELLS:
        if not any(c == cell for _, c, _ in placed):
            raise StressError(f"the top level places no {cell}")
    for inst, cell, nets in placed:
        ports, body = cells[cell]
        if len(nets) != len(ports):
            raise StressError(f"{inst}: {len(nets)} nets for the {len(ports)} ports of {cell}")
        mapping = dict(zip(ports, nets))
        devices = transistors(body)
        if not devices:
            raise StressError(f"{cell} has no transistors")
        for dev in devices:
            nodes = [top_net(mapping[n]) if n in mapping else f"{top_instance}.{inst}.{n}"
                     for n in dev.nodes]
            for pair, a, b in PAIRS:
                out.append((f"{top_instance}.{inst}.{dev.name}", pair, nodes[a], nodes[b]))
    return out


def reference_nets(top_text: str) -> list[str]:
    """The pair lines: every net on the hi or lo input of a bottom-plate switch, the edges that
    the switches' input devices take as their gates."""
    tops = subckts(top_text)
    if TOP not in tops:
        raise StressError(f"no .subckt {TOP} in the top level")
    found = []
    for _, _, nets in instances(tops[TOP][1], ("dac_sw",)):
        if len(nets) < 3:
            raise StressError("a dac_sw instance has no hi and lo nets")
        found += [n for n in nets[1:3] if n not in found and n not in SUPPLIES]
    if not found:
        raise StressError("the top level places no dac_sw with pair lines")
    return found


def reference_inverters(top_text: str, instance: str, clock: str) -> list[tuple[str, str, str]]:
    """(name, input, rail) of each reference inverter: the clock on each rail, and every pair line
    on the logic's rail."""
    refs = [(f"ref_{clock}_a", clock, "vdda"), (f"ref_{clock}_d", clock, "vddd")]
    refs += [(f"ref_{net}", f"{instance}.{net}", "vddd") for net in reference_nets(top_text)]
    return refs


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


def control_block(items, refs=()) -> str:
    """The reference inverters, .save cards for the nodes, then a .control block that writes the
    rails' and references' peaks and each device pair's peak to the record."""
    ref_items = reference_checks(refs)
    rails = [("vdda", "vdda", "vss"), ("vddd", "vddd", "vss")]
    nodes = {n for _, _, a, b in list(items) + ref_items for n in (a, b)}
    nodes |= {n for _, a, b in rails for n in (a, b)}
    nodes = sorted(n for n in nodes if n not in ("0", "gnd"))
    lines = ["* generated by tools/stress.py from the cell netlists and the top level"]
    if refs:
        lines += reference_block(refs)
    for i in range(0, len(nodes), 8):
        lines.append(".save " + " ".join(f"v({n})" for n in nodes[i:i + 8]))
    lines.append(".control")
    first = True
    for name, a, b in rails:
        lines.append(f"let rail_{name} = vecmax({voltage(a)} - {voltage(b)})")
        lines.append(f"echo \"rail {name} $&rail_{name}\" {'>' if first else '>>'} {RECORD}")
        first = False
    for number, (name, pair, a, b) in enumerate(ref_items):
        lines.append(f"let ref{number} = vecmax(abs({voltage(a)} - {voltage(b)}))")
        lines.append(f"echo \"ref {name} {pair} $&ref{number}\" >> {RECORD}")
    # a vector of its own for each check, so that one that fails can't print the last one's value
    for number, (device, pair, a, b) in enumerate(items):
        if a == b:
            lines.append(f"echo \"dev {device} {pair} 0\" >> {RECORD}")
            continue
        lines.append(f"let peak{number} = vecmax(abs({voltage(a)} - {voltage(b)}))")
        lines.append(f"echo \"dev {device} {pair} $&peak{number}\" >> {RECORD}")
    lines.append(f"echo \"end {len(items)}\" >> {RECORD}")
    lines.append(".endc")
    return "\n".join(lines) + "\n"


@dataclass
class Figures:
    worst: float
    worst_item: str
    reference: float
    rail_peak: float

    @property
    def overshoot(self) -> float:
        return max(0.0, self.reference - self.rail_peak)

    @property
    def stress(self) -> float:
        return self.worst - self.overshoot


def read_record(path) -> tuple[list[tuple[str, str, float]], list[float], list[float]]:
    p = Path(path)
    if not p.is_file():
        raise StressError(f"{p}: no such record")
    devices, references, rails = [], [], []
    end = None
    for number, line in enumerate(p.read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        try:
            if words[0] == "dev" and len(words) == 4:
                devices.append((words[1], words[2], float(words[3])))
            elif words[0] == "ref" and len(words) == 4:
                references.append(float(words[3]))
            elif words[0] == "rail" and len(words) == 3:
                rails.append(float(words[2]))
            elif words[0] == "end" and len(words) == 2:
                end = int(words[1])
            else:
                raise ValueError("unknown line")
        except ValueError:
            raise StressError(f"{p}:{number}: unreadable line {line!r}") from None
    if end is None:
        raise StressError(f"{p}: no end line, the checks did not all run")
    if end != len(devices):
        raise StressError(f"{p}: {len(devices)} device lines, the end line says {end}")
    if not devices or not references or not rails:
        raise StressError(f"{p}: needs device, reference and rail lines")
    values = [v for _, _, v in devices] + references + rails
    if any(not 0 <= v < 100 for v in values):
        raise StressError(f"{p}: a peak voltage is negative, not a number or absurd")
    return devices, references, rails


def figures(devices, references, rails) -> Figures:
    name, pair, worst = max(devices, key=lambda d: d[2])
    return Figures(worst, f"{name} {pair}", max(references), max(rails))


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
            top = a.top.read_text()
            items = checks(texts, top, a.instance.lower())
            refs = reference_inverters(top, a.instance.lower(), a.clock.lower())
            a.out.parent.mkdir(parents=True, exist_ok=True)
            a.out.write_text(control_block(items, refs))
            return 0
        record = a.record
        if not record.is_absolute() and os.environ.get("SIGNOFF_DIR"):
            record = Path(os.environ["SIGNOFF_DIR"]) / record
        devices, references, rails = read_record(record)
        f = figures(devices, references, rails)
        ranked = sorted(devices, key=lambda d: d[2], reverse=True)
        for name, pair, value in ranked[:a.list]:
            print(f"stress: {name} {pair} {value:.4f} V")
        print(f"stress: worst device {f.worst_item}")
        print(f"rail_peak_v = {f.rail_peak:.4f}")
        print(f"reference_v = {f.reference:.4f}")
        print(f"reference_overshoot_v = {f.overshoot:.4f}")
        print(f"worst_v = {f.worst:.4f}")
        print(f"stress_v = {f.stress:.4f}")
    except StressError as exc:
        print(f"stress: error: {exc}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
