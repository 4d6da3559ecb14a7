"""Scratch copies of the project for the benches' own tests, simulated with `signoff sim`."""
import os
import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def scratch_project(tmp_path, cells=("comparator",)):
    """The configuration, decks, schematics and the named netlists, copied under tmp_path."""
    proj = tmp_path / "proj"
    for sub in ("signoff", "benches", "xschem", "spice", "tools"):
        shutil.copytree(ROOT / sub, proj / sub)
    (proj / "build" / "xschem").mkdir(parents=True)
    for cell in cells:
        netlist = ROOT / "build" / "xschem" / f"{cell}.spice"
        assert netlist.is_file(), f"netlist missing: run make build/xschem/{cell}.spice"
        shutil.copy(netlist, proj / "build" / "xschem")
    return proj


def edit(path, old, new):
    text = path.read_text()
    assert old in text, f"{old!r} not in {path.name}"
    path.write_text(text.replace(old, new))


# `signoff sim --corner tt` also runs a bench at each row's other temperatures and rails, so the
# benches with such rows are pinned to the typical corner's own conditions
PINNED = {"bootstrap", "bootstrap_thd"}
TYPICAL = ("--at", "temp=27", "--at", "vdd=1.8", "--at", "vddd=1.8")
TYPICAL_FOLDER = "tt_temp_27.0_vdd_1.8_vddd_1.8"


def command(proj, bench, *extra):
    pin = TYPICAL if bench in PINNED else ()
    return ["signoff", "sim", "--out", str(proj / "out"), "signoff/sar.toml", bench,
            "--corner", "tt", *pin, *extra]


def logs_of(proj):
    """Each corner's run.log, followed by its post.log where the bench has a post step."""
    found = {}
    for log in (proj / "out").rglob("run.log"):
        post = log.with_name("post.log")
        name = "tt" if log.parent.name == TYPICAL_FOLDER else log.parent.name
        found[name] = log.read_text() + (post.read_text() if post.is_file() else "")
    return found


def sim(proj, bench, *extra):
    res = subprocess.run(command(proj, bench, *extra), cwd=proj, capture_output=True, text=True,
                         timeout=900)
    return res, logs_of(proj)


def sim_together(runs, timeout=900):
    """Runs {key: (project, bench)} side by side, at most $BENCHSIM_JOBS at once (all of them
    when it is unset), and returns {key: logs}."""
    items = list(runs.items())
    jobs = int(os.environ.get("BENCHSIM_JOBS", "0")) or len(items)
    for start in range(0, len(items), jobs):
        procs = [subprocess.Popen(command(proj, bench), cwd=proj, stdout=subprocess.DEVNULL,
                                  stderr=subprocess.DEVNULL)
                 for _, (proj, bench) in items[start:start + jobs]]
        for proc in procs:
            proc.wait(timeout=timeout)
    return {key: logs_of(proj) for key, (proj, _) in runs.items()}


def figures(log, name):
    return [float(m) for m in re.findall(rf"^{name} = (\S+)", log, re.M)]


def run_variants(tmp_path_factory, bench, cells, variants):
    """One scratch project per variant, its deck edited by the (old, new) pairs, all run
    together at tt. Returns {variant: run.log}."""
    runs = {}
    for name, edits in variants.items():
        proj = scratch_project(tmp_path_factory.mktemp(name), cells)
        for old, new in edits:
            edit(proj / "benches" / f"{bench}.sp", old, new)
        runs[name] = (proj, bench)
    return {name: found["tt"] for name, found in sim_together(runs).items()}


def one(log, name):
    found = figures(log, name)
    assert len(found) == 1, f"{name}: {found}"
    return found[0]
