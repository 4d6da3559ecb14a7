"""Tests of the redundant-weight search (tools/weights.py)."""
import itertools
import math
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import weights  # noqa: E402


def test_tolerance_known_values():
    # binary weights leave no redundancy
    assert weights.tolerances([1, 2, 4, 8, 16]) == [0.0, 0.0, 0.0]
    # for 1 2 3 4, k_2 = (1+1+2-3)/sqrt(1+1+4) and k_3 = (1+6-4)/sqrt(1+14)
    k = weights.tolerances([1, 2, 3, 4])
    assert k[0] == pytest.approx(1 / math.sqrt(6), rel=1e-12)
    assert k[1] == pytest.approx(3 / math.sqrt(15), rel=1e-12)
    # a capacitor above the running sum gives a negative tolerance, not a clipped one
    assert weights.tolerances([1, 2, 8])[0] == pytest.approx((4 - 8) / math.sqrt(6))


def test_ten_capacitor_answer():
    wt = weights.search(10, 512, 544)
    assert wt.w == (1, 2, 3, 4, 8, 16, 32, 64, 128, 256)
    assert wt.total == 515
    assert wt.rows == 4 and wt.lsb_count == 2
    assert wt.k_min == pytest.approx(3 / math.sqrt(1 + 1 + 4 + 9 + 16 + 64 + 256 + 1024 + 4096 + 16384))


def _rules_hold(w):
    """The layout rules, written out independently of the search."""
    if w[0] != 1 or list(w) != sorted(w):
        return False
    if any(w[i] > 1 + sum(w[:i]) for i in range(len(w))):
        return False
    for m in range(2, len(w) - 1):
        h = 1 + sum(w[:m])
        if any(x % 2 for x in w[1:m]):
            continue
        if w[m] > h or w[m + 1] != h:
            continue
        if all(x % h == 0 and (x // h) % 2 == 0 for x in w[m + 2:]):
            return True
    return False


def _brute(n, wmin, wmax):
    best = None
    for tail in itertools.combinations_with_replacement(range(1, wmax), n - 1):  # non-decreasing
        w = (1,) + tail
        if not wmin < 1 + sum(w) <= wmax or not _rules_hold(w):
            continue
        ks = sorted(weights.tolerances(w))
        key = (ks[0], -(1 + sum(w)), ks[1], [-x for x in w])
        if best is None or key > best[0]:
            best = (key, w)
    return best[1]


@pytest.mark.parametrize("n,wmin,wmax", [(5, 12, 20), (5, 14, 16), (6, 24, 40)])
def test_search_equals_exhaustive_enumeration(n, wmin, wmax):
    assert weights.search(n, wmin, wmax).w == _brute(n, wmin, wmax)


def test_bound_with_no_solution_is_an_error():
    with pytest.raises(weights.WeightsError):
        weights.search(10, 1000, 1030)
    with pytest.raises(weights.WeightsError):
        weights.search(10, 544, 512)
    r = subprocess.run([sys.executable, str(ROOT / "tools/weights.py"), "--wmin", "1000", "--wmax", "1030"],
                       capture_output=True, text=True)
    assert r.returncode == 2 and "no weights satisfy" in r.stderr


def test_garbled_argument_is_an_error():
    r = subprocess.run([sys.executable, str(ROOT / "tools/weights.py"), "--caps", "ten"],
                       capture_output=True, text=True)
    assert r.returncode == 2 and "invalid int value" in r.stderr


def test_committed_files_are_the_search_output(tmp_path):
    subprocess.run([sys.executable, str(ROOT / "tools/weights.py"), "--svh", str(tmp_path / "w.svh"),
                    "--spice", str(tmp_path / "w.spice")], check=True, capture_output=True)
    assert (tmp_path / "w.svh").read_text() == (ROOT / "rtl/weights.svh").read_text()
    assert (tmp_path / "w.spice").read_text() == (ROOT / "spice/weights.spice").read_text()


def test_read_back_and_garbled_files(tmp_path):
    wt = weights.read_spice_weights(ROOT / "spice/weights.spice")
    assert wt == weights.search(10, 512, 544)
    with pytest.raises(weights.WeightsError):
        weights.read_spice_weights(tmp_path / "missing.spice")
    bad = tmp_path / "bad.spice"
    bad.write_text((ROOT / "spice/weights.spice").read_text().replace("wtotal=515", "wtotal=516"))
    with pytest.raises(weights.WeightsError):
        weights.read_spice_weights(bad)
    bad.write_text("* nothing here\n")
    with pytest.raises(weights.WeightsError):
        weights.read_spice_weights(bad)
