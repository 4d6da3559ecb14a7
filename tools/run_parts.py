"""One deck run as several simulations side by side, each with its own parameters and folder."""
from __future__ import annotations

import os
import re
import subprocess
from pathlib import Path

SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"


class PartsError(Exception):
    """A part that could not be set up or did not finish cleanly."""


def environment() -> tuple[Path, Path, Path, Path]:
    """Header, cells, run folder and project root that signoff gives a command bench."""
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")
    missing = [n for n in names if not os.environ.get(n)]
    if missing:
        raise PartsError(f"not run by signoff: {', '.join(missing)} unset")
    header, cells, folder = (Path(os.environ[n]) for n in names)
    for p in (header, cells):
        if not p.is_file():
            raise PartsError(f"{p}: no such file")
    return header, cells, folder, Path.cwd()


def part_deck(text: str, params: dict[str, str], header: Path, cells: Path, root: Path) -> str:
    """The deck with the corner's header and cells included and the part's .param lines set."""
    lines = text.splitlines()
    if not lines:
        raise PartsError("the deck is empty")
    body = "\n".join(lines[1:]).replace("$ROOT", str(root))
    for name, value in params.items():
        pattern = re.compile(rf"^(\.param\b.*?\b{re.escape(name)}=)(\S+)", re.M)
        body, count = pattern.subn(lambda m: m.group(1) + str(value), body)
        if count != 1:
            raise PartsError(f"the deck sets .param {name} {count} times, not once")
    return f"{lines[0]}\n.include {header}\n.include {cells}\n{body}\n"


def run(parts: dict[str, tuple[Path, dict[str, str]]], folder: Path, header: Path, cells: Path,
        root: Path) -> dict[str, Path]:
    """Runs every part, a deck and its parameters, at once, one ngspice each; returns each
    part's folder."""
    procs = {}
    for name, (deck, params) in parts.items():
        sub = folder / name
        sub.mkdir(parents=True, exist_ok=True)
        (sub / "deck.sp").write_text(part_deck(deck.read_text(), params, header, cells, root))
        (sub / ".spiceinit").write_text(SPICEINIT)
        with open(sub / "run.log", "w") as log:
            procs[name] = subprocess.Popen(["ngspice", "-b", "deck.sp"], cwd=sub, stdout=log,
                                           stderr=subprocess.STDOUT)
    failed = []
    for name, proc in procs.items():
        code = proc.wait()
        log = (folder / name / "run.log").read_text(errors="replace")
        errors = [l for l in log.splitlines() if re.match(r"\s*error\b", l, re.I)]
        if code != 0 or errors:
            failed.append(f"{name} (exit {code}{'; ' + errors[0].strip() if errors else ''})")
    if failed:
        raise PartsError("simulation failed: " + ", ".join(failed))
    return {name: folder / name for name in parts}
