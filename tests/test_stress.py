import math
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import stress  # noqa: E402

# three small cells on a stand-in device whose name carries "fet", so that the checks take it
CELLS = {
    "bootstrap": """.subckt bootstrap vin vout smp vdda vddd vss
XMsw vin g vout vss test_nfet L=0.15 W=20 nf=2 ad='int((nf+1)/2) * W/nf * 0.29'
+ as='0.29 / W'
XCb g vss sky130_fd_pr__cap_mim_m3_1 W=38 L=38 MF=1 m=1
.ends
""",
    "dac_sw": """.subckt dac_sw bot hi lo vrefh vrefl vcm vddd vss scale=1
XMc bot gcb vcm vrefh test_pfet L=0.35 W={scale*1}
.ends
""",
    "comparator": """.subckt comparator inp inn clkc outp outn vdda vss
XMt tail clkc vss vss test_nfet L=0.15 W=2
.ends
""",
}
TOP = """.subckt sar_adc vinp vinn vrefh vrefl vcm clk rst_n vdda vddd vss
xbootp vinp topp smp vdda vddd vss bootstrap
xswp0 bp0 ph0 pl0 vrefh vrefl vcm vddd vss dac_sw scale=1
xswp1 bp1 ph1 pl1 vrefh vrefl vcm vddd vss dac_sw scale=2
xcomp topp topn clkc cmpp cmpn vdda vss comparator
.ends
"""


def items():
    return stress.checks(CELLS, TOP, "xadc")


def test_every_transistor_of_every_instance_is_checked():
    found = items()
    assert len(found) == 3 * 4
    devices = {d for d, _, _, _ in found}
    assert devices == {"xadc.xbootp.xmsw", "xadc.xswp0.xmc", "xadc.xswp1.xmc", "xadc.xcomp.xmt"}


def test_nodes_are_mapped_through_both_levels():
    found = {(d, p): (a, b) for d, p, a, b in items()}
    # the switch: drain is the top-level port vinp, gate internal, source the array's net
    assert found[("xadc.xbootp.xmsw", "gs")] == ("xadc.xbootp.g", "xadc.topp")
    assert found[("xadc.xbootp.xmsw", "gd")] == ("xadc.xbootp.g", "vinp")
    assert found[("xadc.xbootp.xmsw", "ds")] == ("vinp", "xadc.topp")
    assert found[("xadc.xswp1.xmc", "gs")] == ("xadc.xswp1.gcb", "vcm")
    assert found[("xadc.xswp1.xmc", "ds")] == ("xadc.bp1", "vcm")
    assert found[("xadc.xcomp.xmt", "gd")] == ("xadc.clkc", "xadc.xcomp.tail")


def test_missing_cell_or_instance_fails():
    broken = dict(CELLS)
    broken["comparator"] = broken["comparator"].replace("comparator", "comparer")
    with pytest.raises(stress.StressError):
        stress.checks(broken, TOP, "xadc")
    with pytest.raises(stress.StressError):
        stress.checks(CELLS, TOP.replace("xcomp topp", "* xcomp topp"), "xadc")


def test_wrong_net_count_fails():
    with pytest.raises(stress.StressError):
        stress.checks(CELLS, TOP.replace("xbootp vinp topp", "xbootp topp"), "xadc")


def test_real_netlists_give_three_pairs_a_transistor():
    texts = {c: (ROOT / "build" / "xschem" / f"{c}.spice").read_text() for c in stress.CELLS}
    found = stress.checks(texts, (ROOT / "spice" / "sar_adc.spice").read_text(), "xadc")
    per_cell = {c: len(stress.transistors(stress.subckts(t)[c][1])) for c, t in texts.items()}
    assert len(found) == 3 * (2 * per_cell["bootstrap"] + 20 * per_cell["dac_sw"]
                              + per_cell["comparator"])


# ---- reference inverters ----

def test_references_on_every_pair_line():
    assert stress.reference_nets(TOP) == ["ph0", "pl0", "ph1", "pl1"]
    refs = stress.reference_inverters(TOP, "xadc", "clk")
    assert refs == [("ref_clk_a", "clk", "vdda"), ("ref_clk_d", "clk", "vddd"),
                    ("ref_ph0", "xadc.ph0", "vddd"), ("ref_pl0", "xadc.pl0", "vddd"),
                    ("ref_ph1", "xadc.ph1", "vddd"), ("ref_pl1", "xadc.pl1", "vddd")]


def test_references_need_pair_lines():
    with pytest.raises(stress.StressError):
        stress.reference_nets(TOP.replace("xswp0 bp0", "* xswp0 bp0").replace("xswp1 bp1", "* xswp1 bp1"))
    with pytest.raises(stress.StressError):
        stress.reference_nets(TOP.replace(".subckt sar_adc", ".subckt sar_top"))


def test_reference_checks_cover_both_devices():
    found = stress.reference_checks([("ref_ph0", "xadc.ph0", "vddd")])
    assert found == [("ref_ph0", "gs_p", "xadc.ph0", "vddd"), ("ref_ph0", "gd", "xadc.ph0", "ref_ph0"),
                     ("ref_ph0", "ds_p", "ref_ph0", "vddd"), ("ref_ph0", "gs_n", "xadc.ph0", "vss"),
                     ("ref_ph0", "ds_n", "ref_ph0", "vss")]


# ---- the checks run by ngspice on a known signal ----

DECK = """stress test
* a stand-in for the kit's inverter whose high output stands 30 mV over its rail
.subckt sky130_fd_sc_hd__clkinv_1 a vgnd vnb vpb vpwr y
by y vgnd v = v(a) < 0.9 ? v(vpwr) + 0.03 : 0
.ends
.subckt test_nfet d g s b l=1 w=1 nf=1 ad=0 as=0
rgs g s 1meg
rds d s 1meg
.ends
.subckt test_pfet d g s b l=1 w=1
rgs g s 1meg
rds d s 1meg
.ends
{cells}
{top}
vinp vinp 0 sin(0.9 0.6 1meg)
vcm vcm 0 0.9
vclk xadc.clkc 0 pulse(0 1.8 0 1n 1n 100n 200n)
vg xadc.xbootp.g 0 pwl(0 0 200n 3.2)
vt xadc.topp 0 0.3
rb1 xadc.bp0 0 1k
rb2 xadc.bp1 0 1k
rgc1 xadc.xswp0.gcb 0 1k
rgc2 xadc.xswp1.gcb 0 1k
vs vss 0 0
vaa vdda 0 1.8
vdd vddd 0 1.8
xadc vinp vinn vrefh vrefl vcm clk rst_n vdda vddd vss sar_adc
.control
tran 1n 400n
.endc
.include checks.inc
.end
"""


def test_ngspice_runs_the_checks(tmp_path):
    refs = [("ref_clkc", "xadc.clkc", "vdda")]
    (tmp_path / "checks.inc").write_text(stress.control_block(items(), refs))
    cells = "\n".join(CELLS.values()).replace("XCb g vss sky130_fd_pr__cap_mim_m3_1 W=38 L=38 MF=1 m=1",
                                              "cb g vss 1p")
    (tmp_path / "deck.sp").write_text(DECK.format(cells=cells, top=TOP))
    res = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True,
                         text=True, timeout=120)
    assert res.returncode == 0, res.stdout[-2000:]
    devices, references, rails = stress.read_record(tmp_path / "stress.dev")
    peaks = {(d, p): v for d, p, v in devices}
    # the gate ramps to 3.2 V against a plate at 0.3 V and an input that ends the run at
    # 0.9 + 0.6 sin(0.8 pi)
    assert peaks[("xadc.xbootp.xmsw", "gs")] == pytest.approx(2.9, abs=1e-3)
    assert peaks[("xadc.xbootp.xmsw", "gd")] == pytest.approx(
        3.2 - 0.9 - 0.6 * math.sin(0.8 * math.pi), abs=2e-3)
    assert peaks[("xadc.xbootp.xmsw", "ds")] == pytest.approx(1.2, abs=0.02)
    assert peaks[("xadc.xcomp.xmt", "gs")] == pytest.approx(1.8, abs=1e-3)
    f = stress.figures(devices, references, rails)
    assert f.worst_item == "xadc.xbootp.xmsw gs"
    assert f.overshoot == pytest.approx(0.03)
    assert f.stress == pytest.approx(2.87, abs=1e-3)


# ---- figures from a record ----

def write(path, lines):
    path.write_text("\n".join(lines) + "\n")
    return path


RECORD = ["rail vdda 1.98", "rail vddd 1.975", "ref refa gd 2.01", "ref refd ds_n 1.99",
          "dev xadc.xbootp.xmsw gs 1.95", "dev xadc.xswp1.xmgp1 gd 2.10",
          "dev xadc.xcomp.xmt ds 1.90", "end 3"]


def test_figures_known_answer(tmp_path):
    f = stress.figures(*stress.read_record(write(tmp_path / "r", RECORD)))
    assert f.worst == pytest.approx(2.10)
    assert f.worst_item == "xadc.xswp1.xmgp1 gd"
    assert f.rail_peak == pytest.approx(1.98)
    assert f.overshoot == pytest.approx(0.03)
    assert f.stress == pytest.approx(2.07)


def test_worst_found_in_either_order(tmp_path):
    devs = RECORD[4:7]
    for order in (devs, devs[::-1]):
        rec = RECORD[:4] + order + ["end 3"]
        f = stress.figures(*stress.read_record(write(tmp_path / "r", rec)))
        assert f.worst_item == "xadc.xswp1.xmgp1 gd"
    rails = ["rail vddd 1.975", "rail vdda 1.98"]
    f = stress.figures(*stress.read_record(write(tmp_path / "r", rails + RECORD[2:])))
    assert f.rail_peak == pytest.approx(1.98)


def test_reference_under_its_rail_gives_no_allowance(tmp_path):
    rec = ["rail vdda 1.98", "ref refa gd 1.95"] + RECORD[4:]
    f = stress.figures(*stress.read_record(write(tmp_path / "r", rec)))
    assert f.overshoot == 0
    assert f.stress == pytest.approx(2.10)


@pytest.mark.parametrize("change", [
    lambda r: r[:-1],                                  # the checks stopped early
    lambda r: r[:-1] + ["end 4"],                      # a device line lost
    lambda r: [l for l in r if not l.startswith("ref")],
    lambda r: [l for l in r if not l.startswith("rail")],
    lambda r: r[:5] + ["dev xadc.xswp1.xmgp1 gd nan"] + r[6:],
    lambda r: r[:5] + ["dev xadc.xswp1.xmgp1 gd -0.5"] + r[6:],
    lambda r: r[:5] + ["dev xadc.xswp1.xmgp1 gd"] + r[6:],
    lambda r: r + ["warning: something"],
])
def test_garbled_record_fails(tmp_path, change):
    with pytest.raises(stress.StressError):
        stress.read_record(write(tmp_path / "r", change(list(RECORD))))


def test_missing_record_fails(tmp_path):
    res = subprocess.run([sys.executable, str(ROOT / "tools" / "stress.py"), "figures",
                          "--record", str(tmp_path / "none")], capture_output=True, text=True)
    assert res.returncode != 0
    assert "stress_v" not in res.stdout


def test_command_prints_figures_from_signoff_dir(tmp_path):
    write(tmp_path / "stress.dev", RECORD)
    res = subprocess.run([sys.executable, str(ROOT / "tools" / "stress.py"), "figures"],
                         capture_output=True, text=True, cwd=ROOT,
                         env={"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin:/bin"})
    assert res.returncode == 0, res.stderr
    assert "stress_v = 2.0700" in res.stdout
    assert "worst device xadc.xswp1.xmgp1 gd" in res.stdout
