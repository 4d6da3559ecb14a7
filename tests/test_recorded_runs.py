import subprocess
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
PATCHES = sorted((ROOT / "runs").glob("*.patch"))


@pytest.mark.parametrize("patch", PATCHES, ids=[p.stem for p in PATCHES])
def test_patch_applies_to_the_tree(patch):
    res = subprocess.run(["patch", "--dry-run", "-p1", "-i", str(patch)], cwd=ROOT,
                         capture_output=True, text=True)
    assert res.returncode == 0, res.stdout + res.stderr
    assert "offset" not in res.stdout and "fuzz" not in res.stdout, res.stdout


def make_list(name):
    makefile = (ROOT / "mk" / "runs.mk").read_text()
    line = next(l for l in makefile.splitlines() if l.startswith(name + " :="))
    return line.split(":=")[1].split()


def recorded_corners():
    config = tomllib.loads((ROOT / "runs" / "recorded.toml").read_text())
    return {c["name"]: c for c in config["corner"]}


@pytest.mark.parametrize("name", ["CROSSINGS", "RAILS_APART"])
def test_crossings_are_corners_of_the_recorded_configuration(name):
    assert set(make_list(name)) <= set(recorded_corners())


def test_rails_apart_take_both_splits_at_both_ends():
    corners = recorded_corners()
    splits = {(corners[n]["process"], corners[n]["temp"], corners[n]["vdd"],
               corners[n]["params"]["vddd"]) for n in make_list("RAILS_APART")}
    assert splits == {("ss", -40, 1.98, 1.62), ("ss", -40, 1.62, 1.98),
                      ("ff", 85, 1.98, 1.62), ("ff", 85, 1.62, 1.98)}
