"""Short tests of the DAC settling bench's own measurements (benches/dac_settle.sp) at tt."""
import pytest

from benchsim import figures, one, run_variants

CELLS = ("dac_sw", "cdac", "top_reset")
LSB = 1.2 / 515
C_TOP = 515 * 9.245e-15 + 60e-15
C_KICK = 10e-15

# 1.2 V through 10 fF onto the p top plate after the measured edge, before the settled value
KICK = "vkick kick 0 pwl(0 0 40n 0 41n 1.2)\nckick toppa kick 10f\n"
# one pair of the return half kept at its reference, among the first plates measured or the last
KEEP = "vkeep keep 0 pulse(0 {vd} 10n 0.3n 0.3n 1u 2u)\n"

VARIANTS = {
    "plain": [],
    "kick": [("vstill still 0 0\n", "vstill still 0 0\n" + KICK)],
    "keep_first": [("vpair pair 0", KEEP + "vpair pair 0"),
                   ("xdbh0 pair hb0", "xdbh0 keep hb0")],
    "keep_last": [("vpair pair 0", KEEP + "vpair pair 0"),
                  ("xdbl9 pair lb9", "xdbl9 keep lb9")],
    "short_run": [("tran 20p 120n", "tran 20p 100n")],
}


@pytest.fixture(scope="module")
def logs(tmp_path_factory):
    return run_variants(tmp_path_factory, "dac_settle", CELLS, VARIANTS)


def test_design_meets_its_rows(logs):
    assert 0 <= one(logs["plain"], "err_lsb") < 0.5
    assert 0 <= one(logs["plain"], "vcm_mv") < 0.5


def test_known_kick_after_the_edge(logs):
    want = 1.2 * C_KICK / (C_KICK + C_TOP) / LSB
    assert one(logs["kick"], "err_lsb") == pytest.approx(want, rel=0.05)


# a plate left at a reference reads 0.6 V from vcm, whether it is measured first or last
@pytest.mark.parametrize("variant", ["keep_first", "keep_last"])
def test_worst_plate_first_or_last(logs, variant):
    assert one(logs[variant], "vcm_mv") == pytest.approx(600, abs=5)


def test_short_run_prints_no_figure(logs):
    assert figures(logs["short_run"], "err_lsb") == []
    assert figures(logs["short_run"], "vcm_mv") == []
    assert "error:" in logs["short_run"]
