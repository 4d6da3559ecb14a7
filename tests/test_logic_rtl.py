"""Icarus benches of the conversion logic, run from pytest."""

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "sar_logic.sv"
WEIGHTS = ROOT / "rtl" / "weights.svh"
BENCH_DIR = ROOT / "tests" / "rtl"
ALT_WEIGHTS = ROOT / "tests" / "cases" / "weights_w544.svh"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
CELL_VERILOG = PDK_ROOT / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "verilog"
NETLIST = ROOT / "build" / "logic" / "sar_logic.v"

# fewest checks each bench must report
MIN_CHECKS = {"order": 600, "codes": 64, "reset": 5000}


def tool(name):
    path = shutil.which(name)
    assert path, f"{name} is not installed: the logic benches cannot run"
    return path


def compile_bench(bench, sources, incdir, out):
    cmd = [tool("iverilog"), "-g2012", "-Wall", "-Wno-timescale", "-I", str(incdir),
           "-o", str(out), str(BENCH_DIR / f"tb_{bench}.sv")] + [str(s) for s in sources]
    return subprocess.run(cmd, capture_output=True, text=True, cwd=ROOT, timeout=300)


def run_bench(bench, sources, incdir, tmp_path, defines=()):
    vvp = tmp_path / f"tb_{bench}.vvp"
    cmd_sources = list(defines) + list(sources)
    res = compile_bench(bench, cmd_sources, incdir, vvp)
    if res.returncode != 0:
        return False, "compile failed:\n" + res.stdout + res.stderr, 0
    run = subprocess.run([tool("vvp"), "-n", str(vvp)], capture_output=True, text=True,
                         cwd=tmp_path, timeout=600)
    out = run.stdout + run.stderr
    ok, checks = verdict(bench, out, run.returncode)
    return ok, out, checks


def verdict(bench, out, returncode):
    """(passed, checks): the bench's PASS line, no FAIL line, exit 0."""
    passed = re.search(rf"^PASS tb_{bench} checks=(\d+)", out, re.M)
    failed = re.search(r"^FAIL", out, re.M)
    checks = int(passed.group(1)) if passed else 0
    return returncode == 0 and passed is not None and failed is None, checks


def rtl_copy(tmp_path, text=None, weights=None):
    """A folder with sar_logic.sv and weights.svh (both may be replaced)."""
    d = tmp_path / "rtl"
    d.mkdir(exist_ok=True)
    (d / "sar_logic.sv").write_text(RTL.read_text() if text is None else text)
    (d / "weights.svh").write_text(WEIGHTS.read_text() if weights is None else weights)
    return d


# RTL with the project's weights

@pytest.mark.parametrize("bench", ["order", "codes", "reset"])
def test_rtl(bench, tmp_path):
    ok, out, checks = run_bench(bench, [RTL], ROOT / "rtl", tmp_path)
    assert ok, out
    assert checks >= MIN_CHECKS[bench], out


# RTL with another weight set

@pytest.mark.parametrize("bench", ["order", "codes"])
def test_rtl_other_weights(bench, tmp_path):
    d = rtl_copy(tmp_path, weights=ALT_WEIGHTS.read_text())
    ok, out, checks = run_bench(bench, [d / "sar_logic.sv"], d, tmp_path)
    assert ok, out
    assert "W=544" in out, out
    assert checks >= MIN_CHECKS[bench], out


# synthesised netlist

@pytest.fixture(scope="module")
def netlist():
    res = subprocess.run(["make", "-s", "logic"], capture_output=True, text=True, cwd=ROOT,
                         timeout=900)
    assert res.returncode == 0, res.stdout + res.stderr
    assert NETLIST.is_file(), "make logic wrote no gate-level netlist"
    return NETLIST


@pytest.mark.parametrize("bench", ["order", "codes", "reset"])
def test_netlist(bench, netlist, tmp_path):
    models = [CELL_VERILOG / "primitives.v", CELL_VERILOG / "sky130_fd_sc_hd.v"]
    for m in models:
        assert m.is_file(), f"the kit's cell models are missing: {m}"
    # the window's delay cells take a 0.2 ns model of their own because the kit's functional
    # model has no delay, and flip-flops get 100 ps clock-to-output
    ok, out, checks = run_bench(bench, [netlist, BENCH_DIR / "cell_dlygate4sd1_1.v"] + models,
                                ROOT / "rtl", tmp_path,
                                defines=["-DFUNCTIONAL", "-DUNIT_DELAY=#0.1",
                                         "-DSKY130_FD_SC_HD__DLYGATE4SD1_1_V"])
    assert ok, out
    assert checks >= MIN_CHECKS[bench], out


# planted slips

FAULTS = sorted((ROOT / "tests" / "faults").glob("logic_*.patch"))


def test_planted_slips_are_there():
    assert len(FAULTS) >= 15


@pytest.mark.parametrize("patch", FAULTS, ids=[f.stem for f in FAULTS])
def test_planted_slip_fails(patch, tmp_path):
    text = patch.read_text()
    assert text.startswith("Deliberate test bug"), patch
    benches = re.search(r"^Must fail: (.+)$", text, re.M).group(1).split()
    d = rtl_copy(tmp_path)
    res = subprocess.run([tool("patch"), "-p1", "--batch", "-i", str(patch)], cwd=tmp_path,
                         capture_output=True, text=True)
    assert res.returncode == 0, f"{patch.name} no longer applies to the RTL:\n{res.stdout}{res.stderr}"
    for bench in benches:
        ok, out, _ = run_bench(bench.removeprefix("tb_"), [d / "sar_logic.sv"], d, tmp_path)
        assert not ok, f"{bench} passed with the planted slip {patch.name}"


# missing or garbled inputs

def test_missing_weights_fails(tmp_path):
    d = tmp_path / "rtl"
    d.mkdir()
    (d / "sar_logic.sv").write_text(RTL.read_text())
    res = compile_bench("order", [d / "sar_logic.sv"], d, tmp_path / "x.vvp")
    assert res.returncode != 0


@pytest.mark.parametrize("garble", [
    ("localparam int SAR_W5 =", "localparam int SAR_X5 ="),    # a weight missing
    ("SAR_WTOTAL = ", "SAR_WTOTAL = 1 + "),                     # W not 1 + the sum
    ("SAR_NCAP   = 10", "SAR_NCAP   = 11"),                     # another array size
    ("localparam int SAR_W9", "localparam int SAR_W9 = = "),     # syntax
    ("localparam int SAR_W4", "localparam int SAR_W4 = 1 2 "),    # two numbers
])
def test_garbled_weights_fail(garble, tmp_path):
    text = WEIGHTS.read_text()
    assert garble[0] in text
    d = rtl_copy(tmp_path, weights=text.replace(garble[0], garble[1], 1))
    res = compile_bench("order", [d / "sar_logic.sv"], d, tmp_path / "x.vvp")
    assert res.returncode != 0, res.stdout + res.stderr


def test_truncated_weights_fail(tmp_path):
    text = WEIGHTS.read_text()
    d = rtl_copy(tmp_path, weights=text[: len(text) // 2])
    res = compile_bench("order", [d / "sar_logic.sv"], d, tmp_path / "x.vvp")
    assert res.returncode != 0, res.stdout + res.stderr


def test_too_large_weights_fail(tmp_path):
    """2W - 1 must fit the 11-bit dout."""
    text = ALT_WEIGHTS.read_text()
    text = text.replace("SAR_WTOTAL = 544", "SAR_WTOTAL = 1044").replace(
        "SAR_W9 = 246", "SAR_W9 = 746")
    d = rtl_copy(tmp_path, weights=text)
    res = compile_bench("order", [d / "sar_logic.sv"], d, tmp_path / "x.vvp")
    assert res.returncode != 0, res.stdout + res.stderr


@pytest.mark.parametrize("out, code, ok", [
    ("PASS tb_order checks=700\n", 0, True),
    ("PASS tb_order checks=700\nFAIL edge 3\n", 0, False),   # a FAIL line
    ("all good\n", 0, False),                                 # no PASS line
    ("PASS tb_codes checks=700\n", 0, False),                 # another bench's PASS
    ("PASS tb_order checks=700\n", 1, False),                 # a crash
])
def test_verdict(out, code, ok):
    assert verdict("order", out, code)[0] == ok
