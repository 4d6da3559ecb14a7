"""Short tests of the bootstrap distortion bench's own measurement (benches/bootstrap_thd.sp) at tt."""
import pytest

from benchsim import figures, one, run_variants

CELLS = ("bootstrap", "cdac", "top_reset")


def third(level):
    """A third harmonic of the given amplitude ratio added in series with each source's 50 ohm, in
    antiphase on the two sides, so that the differential input carries it at that ratio."""
    return [("rsp sp inp 50", f"rsp sp sph 50\nvhp sph inp sin(0 {{amp*{level}}} {{3*fin}})"),
            ("rsn sn inn 50", f"rsn sn snh 50\nvhn snh inn sin(0 {{-amp*{level}}} {{3*fin}})")]


VARIANTS = {
    "plain": [],
    "third": third(1e-3),
    "third_double": third(2e-3),
    "short_run": [("tran 0.2n 33.43u", "tran 0.2n 20u")],
}


@pytest.fixture(scope="module")
def logs(tmp_path_factory):
    return run_variants(tmp_path_factory, "bootstrap_thd", CELLS, VARIANTS)


def test_design_prints_its_figures(logs):
    assert -130 < one(logs["plain"], "thd_dbc") < -70
    assert one(logs["plain"], "sndr_db") > 70


# the design's own third harmonic, near -90 dBc, moves a -60 dBc one by under 0.3 dB
def test_known_third_harmonic(logs):
    assert one(logs["third"], "thd_dbc") == pytest.approx(-60.0, abs=0.5)
    assert one(logs["third_double"], "thd_dbc") == pytest.approx(-53.98, abs=0.5)
    assert one(logs["third_double"], "thd_dbc") - one(logs["third"], "thd_dbc") == pytest.approx(
        6.02, abs=0.3)


def test_short_run_prints_no_figure(logs):
    assert figures(logs["short_run"], "thd_dbc") == []
    assert "error:" in logs["short_run"]
