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


def test_crossings_are_corners_of_the_recorded_configuration():
    config = tomllib.loads((ROOT / "runs" / "recorded.toml").read_text())
    corners = {c["name"] for c in config["corner"]}
    makefile = (ROOT / "mk" / "runs.mk").read_text()
    line = next(l for l in makefile.splitlines() if l.startswith("CROSSINGS :="))
    assert set(line.split(":=")[1].split()) <= corners
