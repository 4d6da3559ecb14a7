#!/usr/bin/env python3
"""Writes a Yosys netlist (write_json) as a SPICE subcircuit of the kit's transistor cells."""

import argparse
import json
import re
import sys
from collections import Counter
from pathlib import Path

POWER = {"VPWR": "vddd", "VPB": "vddd", "VGND": "vss", "VNB": "vss"}
SUPPLIES = ("vddd", "vss")


class NetlistError(Exception):
    """The input can't be turned into a correct netlist."""


def read_kit(path):
    """Return {cell: [ports]} and {cell: subcircuit text} from the kit's SPICE cell library."""
    try:
        text = Path(path).read_text()
    except OSError as exc:
        raise NetlistError(f"cannot read the kit's cell library {path}: {exc}") from exc
    # join continuation lines
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw)
    ports, bodies = {}, {}
    current = None
    for line in lines:
        words = line.split()
        if not words:
            if current:
                bodies[current].append(line)
            continue
        key = words[0].lower()
        if key == ".subckt":
            if len(words) < 2:
                raise NetlistError(f"{path}: .subckt without a name")
            current = words[1]
            ports[current] = [w for w in words[2:] if "=" not in w]
            bodies[current] = [line]
        elif key == ".ends" and current:
            bodies[current].append(".ends")
            current = None
        elif current:
            bodies[current].append(line)
    if not ports:
        raise NetlistError(f"{path}: no .subckt found: not a cell library")
    return ports, {k: "\n".join(v) for k, v in bodies.items()}


def read_liberty_directions(path):
    """Return {cell: {pin: direction}} from a Liberty file."""
    try:
        text = Path(path).read_text()
    except OSError as exc:
        raise NetlistError(f"cannot read the kit's Liberty {path}: {exc}") from exc
    token = re.compile(r'\b(cell|pin)\s*\(\s*"?([A-Za-z0-9_]+)"?\s*\)|\bdirection\s*:\s*"?(\w+)"?')
    dirs, cell, pin = {}, None, None
    for m in token.finditer(text):
        if m.group(1) == "cell":
            cell, pin = m.group(2), None
            dirs[cell] = {}
        elif m.group(1) == "pin":
            pin = m.group(2)
        elif cell and pin:
            dirs[cell][pin] = m.group(3)
    if not dirs:
        raise NetlistError(f"{path}: no cell found: not a Liberty file")
    return dirs


def spice_name(name):
    """A SPICE-safe node or instance name."""
    name = name.lstrip("\\$")
    name = re.sub(r"\[(\d+)\]", r"_\1", name)
    name = re.sub(r"[^A-Za-z0-9_]", "_", name)
    return name or "n"


def load_module(path, top):
    try:
        text = Path(path).read_text()
    except OSError as exc:
        raise NetlistError(f"cannot read the netlist {path}: {exc}") from exc
    try:
        data = json.loads(text)
    except json.JSONDecodeError as exc:
        raise NetlistError(f"{path} is not Yosys JSON: {exc}") from exc
    modules = data.get("modules") if isinstance(data, dict) else None
    if not isinstance(modules, dict):
        raise NetlistError(f"{path} has no 'modules': not a Yosys write_json netlist")
    if top not in modules:
        raise NetlistError(f"{path} has no module {top} (modules: {', '.join(modules) or 'none'})")
    mod = modules[top]
    for key in ("ports", "cells", "netnames"):
        if not isinstance(mod.get(key), dict):
            raise NetlistError(f"module {top} in {path} has no '{key}'")
    if not mod["cells"]:
        raise NetlistError(f"module {top} in {path} has no cells")
    return mod


def convert(mod, top, kit_ports, lib_dirs):
    """Return (spice lines of the subcircuit, Counter of cell types, port names)."""
    # ports
    port_names, port_of_bit = [], {}
    for pname, port in mod["ports"].items():
        bits = port.get("bits")
        direction = port.get("direction")
        if direction not in ("input", "output") or not isinstance(bits, list) or not bits:
            raise NetlistError(f"port {pname}: direction {direction!r} or bits {bits!r} not usable")
        for index in reversed(range(len(bits))):
            name = spice_name(pname) + (str(index) if len(bits) > 1 else "")
            bit = bits[index]
            if not isinstance(bit, int):
                raise NetlistError(f"port {name} is the constant {bit!r}; buffer it in synthesis")
            if bit in port_of_bit:
                raise NetlistError(f"ports {port_of_bit[bit]} and {name} share one net; "
                                   "buffer it in synthesis")
            if name in SUPPLIES or name in port_names:
                raise NetlistError(f"port name {name} clashes with a supply or another port")
            port_of_bit[bit] = name
            port_names.append(name)

    # internal net names
    net_name = dict(port_of_bit)
    used = set(port_names) | set(SUPPLIES)
    for nname, net in sorted(mod["netnames"].items(),
                             key=lambda kv: (kv[1].get("hide_name", 0), kv[0])):
        bits = net.get("bits", [])
        for index, bit in enumerate(bits):
            if not isinstance(bit, int) or bit in net_name:
                continue
            base = spice_name(nname) + (f"_{index}" if len(bits) > 1 else "")
            if net.get("hide_name", 0):
                base = f"n{bit}"
            name = base
            while name in used:
                name = f"{base}_{bit}"
            used.add(name)
            net_name[bit] = name

    def node(bit, where):
        if not isinstance(bit, int):
            raise NetlistError(f"{where} is tied to the constant {bit!r}; map constants to tie "
                               "cells (hilomap) before writing the netlist")
        if bit not in net_name:
            net_name[bit] = f"n{bit}"
        return net_name[bit]

    # cells
    lines, counts, inst_used = [], Counter(), set()
    for cname in sorted(mod["cells"]):
        cell = mod["cells"][cname]
        ctype = cell.get("type", "")
        if ctype not in kit_ports:
            raise NetlistError(f"cell {cname} is {ctype!r}, which the kit's cell library lacks")
        conns = cell.get("connections", {})
        dirs = dict(lib_dirs.get(ctype, {}))
        dirs.update(cell.get("port_directions", {}))
        kports = kit_ports[ctype]
        for pin in conns:
            if pin not in kports:
                raise NetlistError(f"cell {cname} ({ctype}) has pin {pin}, which the kit's "
                                   f"subcircuit lacks (ports {' '.join(kports)})")
        inst = "x" + spice_name(cname)
        if cell.get("hide_name", 0) or len(inst) > 24:
            inst = f"x{len(lines) + 1}"
        while inst in inst_used:
            inst += "_"
        inst_used.add(inst)
        nodes = []
        for pin in kports:
            if pin in POWER:
                nodes.append(POWER[pin])
                continue
            bits = conns.get(pin)
            if bits is None or len(bits) == 0:
                if dirs.get(pin) == "output":
                    nodes.append(f"nc_{inst}_{pin}")
                    continue
                raise NetlistError(f"cell {cname} ({ctype}): pin {pin} is not connected")
            if len(bits) != 1:
                raise NetlistError(f"cell {cname} ({ctype}): pin {pin} has {len(bits)} bits")
            nodes.append(node(bits[0], f"cell {cname} ({ctype}) pin {pin}"))
        lines.append(f"{inst} {' '.join(nodes)} {ctype}")
        counts[ctype] += 1

    header = [f".subckt {top} {' '.join(port_names + list(SUPPLIES))}"]
    return header + lines + [f".ends {top}"], counts, port_names


def write(args):
    kit_ports, kit_bodies = read_kit(args.kit)
    lib_dirs = read_liberty_directions(args.liberty)
    mod = load_module(args.json, args.top)
    body, counts, ports = convert(mod, args.top, kit_ports, lib_dirs)
    total = sum(counts.values())
    out = [
        f"* {args.top}: generated by tools/logic_spice.py from {args.json}",
        "* (Yosys synthesis of rtl/sar_logic.sv by flow/synth.tcl); do not edit by hand: make logic.",
        f"* {total} kit cells, instantiated from the kit's transistor-level cell library",
        "* (sky130_fd_sc_hd.spice); pins connected by name; VPWR, VPB on vddd; VGND, VNB on vss.",
    ]
    used = [f"{n} {c}" for c, n in sorted(counts.items())]
    for i in range(0, len(used), 4):
        out.append(("* cells used: " if i == 0 else "*   ") + ", ".join(used[i:i + 4]))
    if not args.no_cells:
        out.append("* The kit subcircuits used follow the logic, copied unchanged from the kit.")
    out.append("")
    out += body
    # signoff drops a deck's own include of the kit's cell library, so the netlist carries the cells
    if not args.no_cells:
        out.append("")
        out.append("* ---- kit cells used (copied from sky130_fd_sc_hd.spice) ----")
        for ctype in sorted(counts):
            out.append(kit_bodies[ctype])
            out.append("")
    text = "\n".join(out) + "\n"
    path = Path(args.out)
    path.parent.mkdir(parents=True, exist_ok=True)
    tmp = path.with_suffix(path.suffix + ".tmp")
    tmp.write_text(text)
    tmp.replace(path)
    print(f"{args.out}: {total} cells, {len(ports)} ports + {len(SUPPLIES)} supplies")


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--json", required=True, help="Yosys write_json netlist")
    ap.add_argument("--top", required=True, help="module to write")
    ap.add_argument("--kit", required=True, help="the kit's SPICE cell library")
    ap.add_argument("--liberty", required=True, help="the kit's Liberty (pin directions)")
    ap.add_argument("--out", required=True, help="SPICE file to write")
    ap.add_argument("--no-cells", action="store_true",
                    help="leave out the copies of the kit subcircuits used")
    args = ap.parse_args(argv)
    try:
        write(args)
    except NetlistError as exc:
        print(f"logic_spice: error: {exc}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
