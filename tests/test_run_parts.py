import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import run_parts  # noqa: E402

DECK = """divider
.param gain=0.5 other=1
.param top=2
v1 a 0 {top}
r1 a b {(1-gain)*1000}
r2 b 0 {gain*1000}
.control
op
print v(b) > $ROOT/never.txt
echo "out $&v(b)" > out.txt
.endc
.end
"""


def test_part_deck_sets_each_parameter_once(tmp_path):
    text = run_parts.part_deck(DECK, {"gain": "0.25", "top": "3"}, Path("/h.spice"),
                               Path("/c.spice"), Path("/proj"))
    lines = text.splitlines()
    assert lines[:3] == ["divider", ".include /h.spice", ".include /c.spice"]
    assert ".param gain=0.25 other=1" in lines
    assert ".param top=3" in lines
    assert "$ROOT" not in text and "/proj/never.txt" in text


@pytest.mark.parametrize("params", [{"missing": "1"}, {"ain": "1"}])
def test_unknown_parameter_fails(params):
    with pytest.raises(run_parts.PartsError):
        run_parts.part_deck(DECK, params, Path("/h"), Path("/c"), Path("/p"))


def test_parameter_set_twice_fails():
    with pytest.raises(run_parts.PartsError):
        run_parts.part_deck(DECK + ".param gain=0.1\n", {"gain": "1"}, Path("/h"), Path("/c"),
                            Path("/p"))


def test_parts_run_side_by_side(tmp_path):
    deck = tmp_path / "divider.sp"
    deck.write_text(DECK.replace("print v(b) > $ROOT/never.txt\n", ""))
    header = tmp_path / "header.spice"
    header.write_text("* corner\n")
    runs = run_parts.run({"quarter": (deck, {"gain": "0.25"}), "half": (deck, {"gain": "0.5"})},
                         tmp_path / "out", header, header, tmp_path)
    found = {name: float((sub / "out.txt").read_text().split()[1]) for name, sub in runs.items()}
    assert found == {"quarter": pytest.approx(0.5), "half": pytest.approx(1.0)}
    assert (runs["half"] / ".spiceinit").read_text().count("num_threads=1") == 1


@pytest.mark.parametrize("old, new", [
    ("print v(b) > $ROOT/never.txt", "echo \"lost $&nothing\""),
    ("v1 a 0 {top}", "v1 a 0 {nothere}"),
])
def test_failed_part_fails(tmp_path, old, new):
    deck = tmp_path / "broken.sp"
    deck.write_text(DECK.replace(old, new))
    header = tmp_path / "header.spice"
    header.write_text("* corner\n")
    with pytest.raises(run_parts.PartsError, match="one.*two"):
        run_parts.run({"one": (deck, {"gain": "0.5"}), "two": (deck, {"gain": "0.25"})},
                      tmp_path / "out", header, header, tmp_path)


def test_outside_signoff_fails(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(run_parts.PartsError):
        run_parts.environment()
