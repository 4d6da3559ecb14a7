"""Tests of the array generator (tools/cdac_netlist.py) and of the array it types out."""
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import weights  # noqa: E402

CU_TT = 2e-15 * (2 + 0.15) ** 2   # 2 fF/um^2 on (w + 0.15)(l + 0.15) for the 2 x 2 um unit


def _netlist():
    subprocess.run(["make", "-s", "build/xschem/cdac.spice"], cwd=ROOT, check=True)
    return (ROOT / "build/xschem/cdac.spice").read_text()


def test_committed_schematic_is_the_generator_output(tmp_path):
    out = tmp_path / "cdac.sch"
    subprocess.run([sys.executable, str(ROOT / "tools/cdac_netlist.py"), "--weights",
                    str(ROOT / "spice/weights.spice"), "--out", str(out)], check=True, capture_output=True)
    assert out.read_text() == (ROOT / "xschem/cdac.sch").read_text()


def test_garbled_weights_fail(tmp_path):
    bad = tmp_path / "w.spice"
    bad.write_text(".param w0=1 w1=2\n")
    r = subprocess.run([sys.executable, str(ROOT / "tools/cdac_netlist.py"), "--weights", str(bad),
                        "--out", str(tmp_path / "x.sch")], capture_output=True, text=True)
    assert r.returncode == 2 and "missing" in r.stderr
    assert not (tmp_path / "x.sch").exists()


def test_units_per_bottom_plate_net():
    wt = weights.read_spice_weights(ROOT / "spice/weights.spice")
    net = _netlist()
    assert re.search(r"^\.subckt cdac top " + " ".join(f"b{i}" for i in range(10)) + r" br\s*$", net, re.M)
    units = re.findall(r"^X\S+ (\S+) (\S+) sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1\s*$", net, re.M)
    assert len(units) == wt.total
    assert all(top == "top" for top, _ in units)          # every top plate (c0) on the array's top
    count = {}
    for _, bot in units:
        count[bot] = count.get(bot, 0) + 1
    assert count == {"br": 1, **{f"b{i}": x for i, x in enumerate(wt.w)}}


def test_capacitance_of_each_bottom_plate_at_tt(tmp_path):
    """AC current into the grounded top plate with 1 V on one bottom-plate net: C = |I| / (2 pi f)."""
    wt = weights.read_spice_weights(ROOT / "spice/weights.spice")
    _netlist()
    nets = [f"b{i}" for i in range(10)] + ["br"]
    src = "\n".join(f"v{n} {n} 0 dc 0 ac 0" for n in nets)
    meas = "\n".join(f"alter v{n} ac=1\nac lin 1 1meg 1meg\nprint abs(i(vt))/(2*pi*1e6)\nalter v{n} ac=0"
                     for n in nets)
    deck = tmp_path / "c.sp"
    deck.write_text(f"""array capacitance at tt
.lib {os.environ.get('PDK_ROOT', '/opt/pdk')}/sky130A/libs.tech/combined/sky130.lib.spice tt
.include {ROOT}/build/xschem/cdac.spice
xa top {' '.join(nets)} cdac
vt top 0 dc 0 ac 0
{src}
.control
set num_threads=1
{meas}
.endc
.end
""")
    r = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=tmp_path, timeout=300)
    got = [float(v) for v in re.findall(r"abs\(i\(vt\)\)/\(2\*pi\*1e6\) = (\S+)", r.stdout)]
    assert len(got) == len(nets), r.stdout[-2000:]
    want = [x * CU_TT for x in wt.w] + [CU_TT]
    for n, g, w in zip(nets, got, want):
        assert g == pytest.approx(w, rel=2e-3), n
