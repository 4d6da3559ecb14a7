"""Short tests of the bootstrap bench's own measurements (benches/bootstrap.sp) at tt."""
import pytest

from benchsim import figures, one, run_variants

CELLS = ("bootstrap", "cdac", "top_reset")
LSB = 1.2 / 515

# a known resistor in place of the third switch, and a known extra drop at one input
RESISTOR = "rbr inr topr 80"
DROP_FIRST = "rbr inr mid 80\nvx mid topr pwl(0 3m {t0+0.5*tper} 3m {t0+0.5*tper+1n} 0)"
DROP_LAST = "rbr inr mid 80\nvx mid topr pwl(0 0 {t0+3.5*tper} 0 {t0+3.5*tper+1n} 15m)"

# a known offset of two LSB on the p input at the first or the last sample only
OFFSET_FIRST = f"rsp sp spo 50\nvofs spo inp pwl(0 {2 * LSB} {{t0+0.5*tper}} {2 * LSB} {{t0+0.5*tper+1n}} 0)"
OFFSET_LAST = f"rsp sp spo 50\nvofs spo inp pwl(0 0 {{t0+4.5*tper}} 0 {{t0+4.5*tper+1n}} {2 * LSB})"

VARIANTS = {
    "plain": [],
    "resistor": [("xbr inr topr smpr vdda vddd 0 bootstrap", RESISTOR)],
    "drop_first": [("xbr inr topr smpr vdda vddd 0 bootstrap", DROP_FIRST)],
    "drop_last": [("xbr inr topr smpr vdda vddd 0 bootstrap", DROP_LAST)],
    "offset_first": [("rsp sp inp 50", OFFSET_FIRST)],
    "offset_last": [("rsp sp inp 50", OFFSET_LAST)],
    "short_run": [("tran 20p 3.45u", "tran 20p 2u")],
}


@pytest.fixture(scope="module")
def logs(tmp_path_factory):
    return run_variants(tmp_path_factory, "bootstrap", CELLS, VARIANTS)


def test_design_prints_both_figures(logs):
    assert 20 < one(logs["plain"], "ron_ohm") < 100
    assert 0 <= one(logs["plain"], "settle_lsb") < 1


def test_known_resistor(logs):
    assert one(logs["resistor"], "ron_ohm") == pytest.approx(80, abs=1)


# 3 mV at 0.3 V and 15 mV at 1.5 V each add about 101 ohm through the 10 kohm sink
@pytest.mark.parametrize("variant", ["drop_first", "drop_last"])
def test_worst_resistance_first_or_last(logs, variant):
    assert one(logs[variant], "ron_ohm") == pytest.approx(181.3, abs=1.5)


@pytest.mark.parametrize("variant", ["offset_first", "offset_last"])
def test_worst_sample_first_or_last(logs, variant):
    # both samples are at +1.08 V, where the design's own error adds to the offset either way
    own = one(logs["plain"], "settle_lsb")
    assert one(logs[variant], "settle_lsb") == pytest.approx(2.0, abs=own + 0.1)


def test_short_run_prints_no_figure(logs):
    assert figures(logs["short_run"], "ron_ohm") == []
    assert figures(logs["short_run"], "settle_lsb") == []
    assert "error:" in logs["short_run"]
