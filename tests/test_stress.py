import math
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import stress  # noqa: E402

# four small cells on a stand-in device whose name carries "fet", so that the checks take it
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
    "top_reset": """.subckt top_reset top vcm rt vddd vss
XMr top rtb vcm vddd test_pfet L=0.35 W=32
.ends
""",
}
TOP = """.subckt sar_adc vinp vinn vrefh vrefl vcm clk rst_n vdda vddd vss
xbootp vinp topp smp vdda vddd vss bootstrap
xswp0 bp0 ph0 pl0 vrefh vrefl vcm vddd vss dac_sw scale=1
xswp1 bp1 ph1 pl1 vrefh vrefl vcm vddd vss dac_sw scale=2
xcomp topp topn clkc cmpp cmpn vdda vss comparator
xrstp topp vcm rtop vddd vss top_reset
.ends
"""


def items():
    return stress.checks(CELLS, TOP, "xadc")


def test_every_transistor_of_every_instance_is_checked():
    found = items()
    assert len(found) == 3 * 5
    devices = {d for d, _, _, _ in found}
    assert devices == {"xadc.xbootp.xmsw", "xadc.xswp0.xmc", "xadc.xswp1.xmc", "xadc.xcomp.xmt",
                       "xadc.xrstp.xmr"}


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
                              + per_cell["comparator"] + 2 * per_cell["top_reset"])


# ---- reference inverters and plates ----

def placed(top=TOP):
    return stress.placements(CELLS, top, "xadc")


def test_each_instance_is_judged_by_its_own_lines_and_the_clock():
    judged = stress.judged_lines(placed(), "clk")
    assert judged == [("xadc.xbootp", "bootstrap", ("xadc.smp", "clk")),
                      ("xadc.xswp0", "dac_sw", ("xadc.ph0", "xadc.pl0", "clk")),
                      ("xadc.xswp1", "dac_sw", ("xadc.ph1", "xadc.pl1", "clk")),
                      ("xadc.xcomp", "comparator", ("xadc.clkc", "clk")),
                      ("xadc.xrstp", "top_reset", ("xadc.rtop", "clk"))]


def test_a_line_tied_to_a_supply_gets_no_reference():
    judged = stress.judged_lines(placed(TOP.replace("bp1 ph1 pl1", "bp1 ph1 vss")), "clk")
    assert judged[2] == ("xadc.xswp1", "dac_sw", ("xadc.ph1", "clk"))


def test_references_on_every_driving_line():
    refs = stress.reference_inverters(stress.judged_lines(placed(), "clk"), "clk")
    assert refs == [("ref_clk_a", "clk", "vdda"), ("ref_clk_d", "clk", "vddd"),
                    ("ref_smp", "xadc.smp", "vddd"),
                    ("ref_ph0", "xadc.ph0", "vddd"), ("ref_pl0", "xadc.pl0", "vddd"),
                    ("ref_ph1", "xadc.ph1", "vddd"), ("ref_pl1", "xadc.pl1", "vddd"),
                    ("ref_clkc", "xadc.clkc", "vddd"), ("ref_rtop", "xadc.rtop", "vddd")]


def test_driving_ports_follow_the_cell_not_the_position():
    # the same switch with its ports in another order drives from the same lines
    cells = dict(CELLS)
    cells["dac_sw"] = cells["dac_sw"].replace("dac_sw bot hi lo", "dac_sw lo bot hi")
    top = TOP.replace("bp0 ph0 pl0", "pl0 bp0 ph0").replace("bp1 ph1 pl1", "pl1 bp1 ph1")
    judged = stress.judged_lines(stress.placements(cells, top, "xadc"), "clk")
    assert judged[1] == ("xadc.xswp0", "dac_sw", ("xadc.ph0", "xadc.pl0", "clk"))
    assert stress.plate_nodes(stress.placements(cells, top, "xadc")) == ["xadc.bp0", "xadc.bp1"]


def test_a_cell_without_its_driving_port_fails():
    broken = dict(CELLS)
    broken["comparator"] = broken["comparator"].replace("inn clkc outp", "inn clk outp")
    with pytest.raises(stress.StressError):
        stress.placements(broken, TOP, "xadc")


def test_a_listed_cell_the_top_level_does_not_place_fails():
    with pytest.raises(stress.StressError, match="places no top_reset"):
        stress.placements(CELLS, TOP.replace("xrstp topp", "* xrstp topp"), "xadc")


def test_plates_are_the_switches_bottom_nets():
    assert stress.plate_nodes(placed()) == ["xadc.bp0", "xadc.bp1"]
    with pytest.raises(stress.StressError):
        stress.placements(CELLS, TOP.replace("xswp0 bp0", "* xswp0 bp0")
                          .replace("xswp1 bp1", "* xswp1 bp1"), "xadc")


def test_references_need_the_top_level():
    with pytest.raises(stress.StressError):
        placed(TOP.replace(".subckt sar_adc", ".subckt sar_top"))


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
* each line swings to its own height, so its reference peaks there or at 1.83 V
vck clk 0 pulse(0 1.8 0 1n 1n 100n 200n)
vclk xadc.clkc 0 pulse(0 1.8 0 1n 1n 100n 200n)
vsmp xadc.smp 0 pulse(0 1.85 0 1n 1n 100n 200n)
vph0 xadc.ph0 0 pulse(0 1.9 0 1n 1n 100n 200n)
vpl0 xadc.pl0 0 0
vph1 xadc.ph1 0 0
vpl1 xadc.pl1 0 0
vrt xadc.rtop 0 0
vg xadc.xbootp.g 0 pwl(0 0 200n 3.2)
vt xadc.topp 0 0.3
vb1 xadc.bp0 0 pwl(0 0 100n -0.15 200n 1.6)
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
    inst = placed()
    judged = stress.judged_lines(inst, "clk")
    block = stress.control_block(stress.device_checks(inst), stress.reference_inverters(judged, "clk"),
                                 judged, stress.plate_nodes(inst))
    (tmp_path / "checks.inc").write_text(block)
    cells = "\n".join(CELLS.values()).replace("XCb g vss sky130_fd_pr__cap_mim_m3_1 W=38 L=38 MF=1 m=1",
                                              "cb g vss 1p")
    (tmp_path / "deck.sp").write_text(DECK.format(cells=cells, top=TOP))
    res = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True,
                         text=True, timeout=120)
    assert res.returncode == 0, res.stdout[-2000:]
    rec = stress.read_record(tmp_path / "stress.dev")
    peaks = {(d, p): v for d, p, v in rec.devices}
    # the gate ramps to 3.2 V against a plate at 0.3 V and an input that ends the run at
    # 0.9 + 0.6 sin(0.8 pi)
    assert peaks[("xadc.xbootp.xmsw", "gs")] == pytest.approx(2.9, abs=1e-3)
    assert peaks[("xadc.xbootp.xmsw", "gd")] == pytest.approx(
        3.2 - 0.9 - 0.6 * math.sin(0.8 * math.pi), abs=2e-3)
    assert peaks[("xadc.xbootp.xmsw", "ds")] == pytest.approx(1.2, abs=0.02)
    assert peaks[("xadc.xcomp.xmt", "gs")] == pytest.approx(1.8, abs=1e-3)
    refs = {name: value for name, (_, value) in rec.references.items()}
    assert refs == pytest.approx({"ref_clk_a": 1.83, "ref_clk_d": 1.83, "ref_smp": 1.85,
                                  "ref_ph0": 1.9, "ref_pl0": 1.83, "ref_ph1": 1.83,
                                  "ref_pl1": 1.83, "ref_clkc": 1.83, "ref_rtop": 1.83}, abs=1e-3)
    f = stress.figures(rec)
    assert f.rail_peak == pytest.approx(1.8)
    assert f.cells["bootstrap"].device == "xadc.xbootp.xmsw"
    assert f.cells["bootstrap"].reference == "ref_smp"
    assert f.cells["bootstrap"].stress == pytest.approx(2.85, abs=1e-3)
    # the plate rises to 1.6 V over a gate held near 0 V, less ph0's 0.1 V
    assert (f.cells["dac_sw"].device, f.cells["dac_sw"].pair) == ("xadc.xswp0.xmc", "gd")
    assert f.cells["dac_sw"].reference == "ref_ph0"
    assert f.cells["dac_sw"].stress == pytest.approx(1.5, abs=2e-3)
    assert f.cells["comparator"].stress == pytest.approx(1.77, abs=1e-3)
    assert f.stress == pytest.approx(2.85, abs=1e-3)
    plates = {node: (low, high) for node, low, high in rec.plates}
    assert plates["xadc.bp0"] == pytest.approx((-0.15, 1.6), abs=1e-3)
    assert plates["xadc.bp1"] == pytest.approx((0.9e-3, 0.9e-3), abs=1e-4)
    assert "plate xadc.bp0 lowest -0.15 highest 1.6" in res.stdout


# ---- figures from a record ----

def write(path, lines):
    path.write_text("\n".join(lines) + "\n")
    return path


def ref(name, line, value):
    """A reference's five pairs, its gd at the given peak."""
    return [f"ref {name} {line} gs_p 1.80", f"ref {name} {line} gd {value}",
            f"ref {name} {line} ds_p 1.70", f"ref {name} {line} gs_n 1.79",
            f"ref {name} {line} ds_n {value}"]


def ended(lines):
    return lines + [f"end {len(lines)}"]


# the clock peaks 1 mV over the rail, smp 4 mV, ph8 26 mV, clkc 11 mV, rtop 2 mV
BODY = (["rail vdda 1.98", "rail vddd 1.975"]
        + ref("ref_clk_a", "clk", "1.981") + ref("ref_clk_d", "clk", "1.980")
        + ref("ref_smp", "xadc.smp", "1.984") + ref("ref_ph8", "xadc.ph8", "2.006")
        + ref("ref_pl8", "xadc.pl8", "1.990") + ref("ref_ph1", "xadc.ph1", "1.985")
        + ref("ref_pl1", "xadc.pl1", "1.983") + ref("ref_clkc", "xadc.clkc", "1.991")
        + ref("ref_rtop", "xadc.rtop", "1.982")
        + ["inst xadc.xbootp bootstrap xadc.smp clk",
           "inst xadc.xswp8 dac_sw xadc.ph8 xadc.pl8 clk",
           "inst xadc.xswp1 dac_sw xadc.ph1 xadc.pl1 clk",
           "inst xadc.xcomp comparator xadc.clkc clk",
           "inst xadc.xrstp top_reset xadc.rtop clk",
           "dev xadc.xbootp.xmtop gd 1.9953", "dev xadc.xbootp.xmsw gs 1.9700",
           "dev xadc.xswp8.xmh gd 2.0100", "dev xadc.xswp1.xmh gd 1.9900",
           "dev xadc.xcomp.xmr3 ds 1.9950", "dev xadc.xcomp.xmt gs 1.8000",
           "dev xadc.xrstp.xmr gs 1.9000",
           "plate xadc.bp8 -0.1530 1.5830", "plate xadc.bp1 0.1450 1.5850"])
RECORD = ended(BODY)


def figures_of(tmp_path, lines):
    return stress.figures(stress.read_record(write(tmp_path / "r", lines)))


def test_figures_known_answer(tmp_path):
    f = figures_of(tmp_path, RECORD)
    assert f.rail_peak == pytest.approx(1.98)
    boot, sw, comp = f.cells["bootstrap"], f.cells["dac_sw"], f.cells["comparator"]
    assert (boot.device, boot.pair, boot.reference) == ("xadc.xbootp.xmtop", "gd", "ref_smp")
    assert boot.references == ("ref_clk_a", "ref_clk_d", "ref_smp")
    assert boot.allowance == pytest.approx(0.004)
    assert boot.stress == pytest.approx(1.9913)
    # xswp8 reads highest but has ph8's 26 mV; xswp1 has ph1's 5 mV
    assert (sw.device, sw.reference) == ("xadc.xswp1.xmh", "ref_ph1")
    assert sw.stress == pytest.approx(1.985)
    assert (comp.device, comp.reference) == ("xadc.xcomp.xmr3", "ref_clkc")
    assert comp.stress == pytest.approx(1.984)
    assert f.cells["top_reset"].reference == "ref_rtop"
    assert f.cells["top_reset"].stress == pytest.approx(1.898)
    assert f.worst.device == "xadc.xbootp.xmtop"
    assert f.stress == pytest.approx(1.9913)
    assert f.plate_min == ("xadc.bp8", pytest.approx(-0.153))
    assert f.plate_max == ("xadc.bp1", pytest.approx(1.585))


def test_device_judged_against_its_own_lines(tmp_path):
    # every other cell under 1.98 V; 1.99 V at the bootstrap fails with smp's 4 mV, and would
    # pass with ph8's 26 mV
    under = {"xmtop gd 1.9953": "xmtop gd 1.9900", "xswp8.xmh gd 2.0100": "xswp8.xmh gd 2.0000",
             "xswp1.xmh gd 1.9900": "xswp1.xmh gd 1.9700", "xmr3 ds 1.9950": "xmr3 ds 1.9700"}
    lines = []
    for line in BODY:
        for old, new in under.items():
            line = line.replace(old, new)
        lines.append(line)
    f = figures_of(tmp_path, ended(lines))
    assert f.cells["bootstrap"].stress == pytest.approx(1.986)
    assert f.worst.cell == "bootstrap"
    assert f.stress > 1.98
    lent = [l.replace("bootstrap xadc.smp clk", "bootstrap xadc.smp xadc.ph8 clk") for l in lines]
    assert figures_of(tmp_path, ended(lent)).stress < 1.98


def test_each_instance_has_its_own_allowance(tmp_path):
    f = figures_of(tmp_path, RECORD)
    allowance = {j.instance: j.allowance for j in f.devices}
    assert allowance == pytest.approx({"xadc.xbootp": 0.004, "xadc.xswp8": 0.026,
                                       "xadc.xswp1": 0.005, "xadc.xcomp": 0.011,
                                       "xadc.xrstp": 0.002})


def test_reference_under_its_rail_gives_no_allowance(tmp_path):
    lines = [l.replace("1.984", "1.950").replace("1.981", "1.950").replace("1.980", "1.950")
             for l in BODY]
    f = figures_of(tmp_path, ended(lines))
    assert f.cells["bootstrap"].allowance == 0
    assert f.cells["bootstrap"].stress == pytest.approx(1.9953)


def test_worst_found_in_either_order(tmp_path):
    devices = [l for l in BODY if l.startswith("dev")]
    plates = [l for l in BODY if l.startswith("plate")]
    head = [l for l in BODY if not l.startswith(("dev", "plate"))]
    for order in (devices, devices[::-1]):
        for plate_order in (plates, plates[::-1]):
            f = figures_of(tmp_path, ended(head + order + plate_order))
            assert f.cells["bootstrap"].device == "xadc.xbootp.xmtop"
            assert f.cells["dac_sw"].device == "xadc.xswp1.xmh"
            assert f.cells["comparator"].device == "xadc.xcomp.xmr3"
            assert f.worst.cell == "bootstrap"
            assert f.plate_min[0] == "xadc.bp8" and f.plate_max[0] == "xadc.bp1"
    rails = ["rail vddd 1.975", "rail vdda 1.98"]
    f = figures_of(tmp_path, ended(rails + BODY[2:]))
    assert f.rail_peak == pytest.approx(1.98)


def test_worst_cell_in_either_order(tmp_path):
    # the comparator now leads, by a margin the other way round from the known record
    lines = [l.replace("xmr3 ds 1.9950", "xmr3 ds 2.0050") for l in BODY]
    f = figures_of(tmp_path, ended(lines))
    assert f.worst.cell == "comparator"
    assert f.stress == pytest.approx(1.994)
    instances = [l for l in BODY if l.startswith("inst")]
    others = [l for l in BODY if not l.startswith("inst")]
    for order in (instances, instances[::-1]):
        f = figures_of(tmp_path, ended(others[:42] + order + others[42:]))
        assert f.worst.cell == "bootstrap"
        assert f.cells["dac_sw"].instance == "xadc.xswp1"


def test_largest_reference_of_the_lines_is_taken(tmp_path):
    # the clock above smp: the bootstrap takes the clock's allowance, whichever comes first
    lines = [l.replace("ref_clk_d clk gd 1.980", "ref_clk_d clk gd 1.995") for l in BODY]
    f = figures_of(tmp_path, ended(lines))
    assert f.cells["bootstrap"].reference == "ref_clk_d"
    assert f.cells["bootstrap"].allowance == pytest.approx(0.015)
    smp_first = ref("ref_smp", "xadc.smp", "1.984") + ref("ref_clk_d", "clk", "1.995")
    lines = BODY[:2] + smp_first + [l for l in BODY[2:] if "ref_smp" not in l and "ref_clk_d" not in l]
    f = figures_of(tmp_path, ended(lines))
    assert f.cells["bootstrap"].reference == "ref_clk_d"


def drop(prefix):
    return lambda r: ended([l for l in r[:-1] if not l.startswith(prefix)])


@pytest.mark.parametrize("change", [
    lambda r: r[:-1],                                  # the checks stopped early
    lambda r: r[:-2] + [r[-1]],                        # a line lost
    lambda r: r[:3] + r[4:],                           # a reference's line lost
    drop("ref"),
    drop("rail"),
    drop("plate"),
    drop("inst xadc.xcomp"),                           # a device with no instance
    drop("ref ref_smp"),                               # the bootstrap with no reference on smp
    drop("inst"),
    lambda r: ended([l.replace("xadc.xbootp.xmtop", "xmtop") for l in r[:-1]]),
    lambda r: ended([l.replace("inst xadc.xcomp comparator", "inst xadc.xcomp comparer")
                     for l in r[:-1]]),
    lambda r: ended([l for l in r[:-1] if "xcomp" not in l]),   # a checked cell missing
    lambda r: ended([l.replace("dev xadc.xcomp.xmt gs 1.8000", "dev xadc.xcomp.xmtop gs 1.8")
                     for l in r[:-1]] + ["inst xadc.xcomp2 comparator xadc.clkc clk"]),
    lambda r: ended(r[:-1] + ["dev xadc.xcomp.xmt gs 1.8000"]),   # a device twice
    lambda r: ended(r[:-1] + ["rail vdda 1.98"]),
    lambda r: ended(r[:-1] + ["ref ref_smp clk gd 1.98"]),     # a reference on two lines
    lambda r: ended(r[:-1] + ["ref ref_smp xadc.smp gd 1.98"]),
    lambda r: ended([l.replace("dev xadc.xswp8.xmh gd 2.0100", "dev xadc.xswp8.xmh gd nan")
                     for l in r[:-1]]),
    lambda r: ended([l.replace("dev xadc.xswp8.xmh gd 2.0100", "dev xadc.xswp8.xmh gd -0.5")
                     for l in r[:-1]]),
    lambda r: ended([l.replace("dev xadc.xswp8.xmh gd 2.0100", "dev xadc.xswp8.xmh gd")
                     for l in r[:-1]]),
    lambda r: ended([l.replace("ref_ph8 xadc.ph8 gd 2.006", "ref_ph8 xadc.ph8 gd 2,006")
                     for l in r[:-1]]),
    lambda r: ended([l.replace("-0.1530 1.5830", "1.5830 -0.1530") for l in r[:-1]]),
    lambda r: ended([l.replace("-0.1530 1.5830", "nan 1.5830") for l in r[:-1]]),
    lambda r: ended([l.replace("-0.1530 1.5830", "-0.1530") for l in r[:-1]]),
    lambda r: ended([l.replace("inst xadc.xcomp comparator xadc.clkc clk", "inst xadc.xcomp comparator")
                     for l in r[:-1]]),
    lambda r: r + ["warning: something"],
    lambda r: r + ["dev xadc.xcomp.xmt ds 1.0"],      # a line after the end
])
def test_garbled_record_fails(tmp_path, change):
    with pytest.raises(stress.StressError):
        stress.read_record(write(tmp_path / "r", change(list(RECORD))))


def test_known_record_reads():
    # the changes above act on a record that reads
    assert RECORD[-1] == f"end {len(RECORD) - 1}"


def test_missing_record_fails(tmp_path):
    res = subprocess.run([sys.executable, str(ROOT / "tools" / "stress.py"), "figures",
                          "--record", str(tmp_path / "none")], capture_output=True, text=True)
    assert res.returncode == 2
    assert "stress_v" not in res.stdout


def test_garbled_record_exits_2(tmp_path):
    write(tmp_path / "stress.dev", [l for l in RECORD if "ref_clkc" not in l][:-1])
    res = subprocess.run([sys.executable, str(ROOT / "tools" / "stress.py"), "figures",
                          "--record", str(tmp_path / "stress.dev")], capture_output=True, text=True)
    assert res.returncode == 2
    assert "stress_v" not in res.stdout


def test_command_prints_figures_from_signoff_dir(tmp_path):
    write(tmp_path / "stress.dev", RECORD)
    res = subprocess.run([sys.executable, str(ROOT / "tools" / "stress.py"), "figures"],
                         capture_output=True, text=True, cwd=ROOT,
                         env={"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin:/bin"})
    assert res.returncode == 0, res.stderr
    out = res.stdout
    assert "stress_bootstrap_v = 1.9913" in out
    assert "stress_dac_sw_v = 1.9850" in out
    assert "stress_comparator_v = 1.9840" in out
    assert "stress_v = 1.9913" in out
    assert "reference_v = 1.9840" in out
    assert "reference_overshoot_v = 0.0040" in out
    assert "worst_v = 1.9953" in out
    assert "worst device xadc.xbootp.xmtop gd" in out
    assert "bootstrap worst xadc.xbootp.xmtop gd 1.9953 V, judged against ref_smp" in out
    assert "dac_sw worst xadc.xswp1.xmh gd 1.9900 V, judged against ref_ph1" in out
    assert "plate xadc.bp8 lowest -0.1530 V, highest 1.5830 V" in out
    assert "plate_min_v = -0.1530" in out
    assert "plate_max_v = 1.5850" in out
