"""Short tests of the comparator benches' own measurements."""
import pytest

from benchsim import edit, figures, scratch_project, sim


def test_decision_prints_time_for_right_side(tmp_path):
    proj = scratch_project(tmp_path)
    _, logs = sim(proj, "comp_decision")
    t = figures(logs["tt"], "t_ns")
    assert len(t) == 1 and 0.05 < t[0] < 5
    # every node is driven, so the whole 10 mV allowance is left
    held = figures(logs["tt"], "held_margin_mv")
    peak = figures(logs["tt"], "node_peak_v")
    assert len(held) == 1 and 9 < held[0] < 10.5
    assert len(peak) == 1 and 1.79 < peak[0] < 2.1


# two probe nodes beside the cell's own, one 100 mV above vdda across the end of the second
# reset (48.31 ns) and one kicked to 2.3 V in the first evaluation but back at the rail by each
# half-cycle's end
PROBES = """vpa xdut.pa 0 pwl(0 1.8 40n 1.8 41n 1.9 50n 1.9 51n 1.8)
vpb xdut.pb 0 pwl(0 1.8 15n 1.8 15.1n 2.3 15.2n 1.8)
.control"""


@pytest.mark.parametrize("order", ["xdut.pa xdut.pb", "xdut.pb xdut.pa"])
def test_decision_node_figures_known_answer(tmp_path, order):
    proj = scratch_project(tmp_path)
    deck = proj / "benches" / "comp_decision.sp"
    edit(deck, "\n.control", "\n" + PROBES)
    edit(deck, "save v(xdut.dp)", "save v(xdut.pa) v(xdut.pb) v(xdut.dp)")
    edit(deck, "foreach node xdut.dp", f"foreach node {order} xdut.dp")
    _, logs = sim(proj, "comp_decision")
    held = figures(logs["tt"], "held_margin_mv")
    peak = figures(logs["tt"], "node_peak_v")
    assert len(held) == 1 and abs(held[0] - (-90)) < 1
    assert len(peak) == 1 and abs(peak[0] - 2.3) < 0.005


def test_decision_missing_node_prints_no_node_figure(tmp_path):
    proj = scratch_project(tmp_path)
    edit(proj / "benches" / "comp_decision.sp", "foreach node xdut.dp",
         "foreach node xdut.nosuch xdut.dp")
    _, logs = sim(proj, "comp_decision")
    assert figures(logs["tt"], "held_margin_mv") == []
    assert figures(logs["tt"], "node_peak_v") == []


def test_decision_failed_node_measure_prints_no_node_figure(tmp_path):
    # the last half-cycle's end moved past the end of the run, so its measures fail
    proj = scratch_project(tmp_path)
    edit(proj / "benches" / "comp_decision.sp", "48.31n 67.54n", "48.31n 80n")
    _, logs = sim(proj, "comp_decision")
    assert figures(logs["tt"], "held_margin_mv") == []
    assert figures(logs["tt"], "node_peak_v") == []


def test_decision_wrong_side_prints_no_figure(tmp_path):
    # with the overdrive's sign swapped the output latch never toggles the expected way
    proj = scratch_project(tmp_path)
    edit(proj / "benches" / "comp_decision.sp", ".param vcm=0.9 vov=0.59m",
         ".param vcm=0.9 vov=-0.59m")
    _, logs = sim(proj, "comp_decision")
    assert figures(logs["tt"], "t_ns") == []


def test_offset_sign_follows_the_inputs(tmp_path):
    # the same two mismatch samples with the comparator mirrored at its pins give -vos, to the
    # bisection step of 0.02 mV
    proj = scratch_project(tmp_path)
    _, logs = sim(proj, "comp_offset", "--samples", "2")
    edit(proj / "benches" / "comp_offset.sp", "xdut inp inn clkc outp outn vdda 0 comparator",
         "xdut inn inp clkc outn outp vdda 0 comparator")
    _, logs_sw = sim(proj, "comp_offset", "--samples", "2")
    keys = sorted(k for k in logs if "sample" in k)
    assert len(keys) == 2
    for k in keys:
        a, b = figures(logs[k], "vos_mv"), figures(logs_sw[k], "vos_mv")
        assert len(a) == 1 and len(b) == 1
        assert abs(a[0]) > 0.1
        assert abs(a[0] + b[0]) < 0.05


def test_offset_wrong_sign_prints_no_figure(tmp_path):
    # inputs swapped but not outputs, so outp is high at -40 mV and the search must refuse
    proj = scratch_project(tmp_path)
    edit(proj / "benches" / "comp_offset.sp", "xdut inp inn clkc outp outn vdda 0 comparator",
         "xdut inn inp clkc outp outn vdda 0 comparator")
    _, logs = sim(proj, "comp_offset", "--samples", "2")
    keys = [k for k in logs if "sample" in k]
    assert len(keys) == 2
    for k in keys:
        assert figures(logs[k], "vos_mv") == []


STAND_IN = """xdut inp inn clkc outpx outnx vdda 0 comparator
* a stand-in that stays undecided within 50 uV of a trip point at {trip}
bop outp 0 v = (v(inp) - v(inn) > {trip} + 50u) ? v(vdda) : 0
bon outn 0 v = (v(inp) - v(inn) < {trip} - 50u) ? v(vdda) : 0"""


def offset_logs_with_stand_in(tmp_path, trip):
    """The two samples' logs of comp_offset with the stand-in comparator."""
    proj = scratch_project(tmp_path)
    edit(proj / "benches" / "comp_offset.sp", "xdut inp inn clkc outp outn vdda 0 comparator",
         STAND_IN.format(trip=trip))
    _, logs = sim(proj, "comp_offset", "--samples", "2")
    keys = [k for k in logs if "sample" in k]
    assert len(keys) == 2
    return [logs[k] for k in keys]


def test_offset_undecided_step_is_the_trip_point(tmp_path):
    # the bisection meets the open window at its sixth step (1.25 mV)
    for log in offset_logs_with_stand_in(tmp_path, "1.234m"):
        vos = figures(log, "vos_mv")
        assert len(vos) == 1 and abs(vos[0] - 1.234) < 0.05
        assert "taken as the trip point" in log


def test_offset_undecided_at_the_range_end_prints_no_figure(tmp_path):
    # a trip point at the -40 mV end leaves the first step open, which is no answer
    for log in offset_logs_with_stand_in(tmp_path, "-40m"):
        assert figures(log, "vos_mv") == []


def test_noise_missing_measure_prints_no_figure(tmp_path):
    # a level the latch nodes never reach leaves the integration time unmeasured
    proj = scratch_project(tmp_path)
    edit(proj / "benches" / "comp_noise.sp", "let lend = 0.95*va_v", "let lend = -1*va_v")
    _, logs = sim(proj, "comp_noise")
    assert figures(logs["tt"], "vn_mv") == []
