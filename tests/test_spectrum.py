import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import spectrum  # noqa: E402

N = 64
M = 31


def tone(bin_, amplitude, phase=0.0, n=N):
    k = np.arange(n)
    return amplitude * np.sin(2 * np.pi * bin_ * k / n + phase)


def sine(harmonics=None, spurs=None, offset=0.9, amplitude=1.07, n=N, m=M):
    """A sine in bin m with harmonics {h: dBc} and spurs {bin: dBc} at odd phases."""
    x = offset + tone(m, amplitude, 0.3, n)
    for h, dbc in (harmonics or {}).items():
        x += tone(h * m, amplitude * 10 ** (dbc / 20), 0.7 * h, n)
    for b, dbc in (spurs or {}).items():
        x += tone(b, amplitude * 10 ** (dbc / 20), 1.1, n)
    return x


def db_sum(*levels):
    return 10 * math.log10(sum(10 ** (v / 10) for v in levels))


def write_record(path, values, header="index held"):
    lines = [f" {header}"] + [f" {i:.8e} {v:.8e}" for i, v in enumerate(values)]
    path.write_text("\n".join(lines) + "\n")
    return path


def cli(*args):
    return subprocess.run([sys.executable, str(ROOT / "tools" / "spectrum.py"), *map(str, args)],
                          capture_output=True, text=True)


# third at -60, fifth at -66 and the second, which folds from bin 62 to bin 2, at -75
KNOWN = {2: -75.0, 3: -60.0, 5: -66.0}


def test_known_harmonics():
    f = spectrum.analyse(sine(KNOWN), M)
    assert f.thd_dbc == pytest.approx(db_sum(*KNOWN.values()), abs=0.1)
    assert f.thd_dbc < 0
    assert f.tone_bin == M


def test_harmonics_fold_into_the_first_zone():
    assert spectrum.harmonic_bins(M, N) == {2: 2, 3: 29, 4: 4, 5: 27, 6: 6, 7: 25, 8: 8, 9: 23}
    for h, dbc in [(2, -70.0), (4, -70.0), (9, -70.0)]:
        assert spectrum.analyse(sine({h: dbc}), M).thd_dbc == pytest.approx(dbc, abs=0.1)


def test_double_harmonics_add_six_db():
    base = spectrum.analyse(sine(KNOWN), M).thd_dbc
    doubled = spectrum.analyse(sine({h: v + 20 * math.log10(2) for h, v in KNOWN.items()}), M).thd_dbc
    assert doubled - base == pytest.approx(6.02, abs=0.1)


def test_tenth_harmonic_and_other_spurs_are_not_distortion():
    f = spectrum.analyse(sine({3: -70.0, 10: -50.0}, {12: -55.0}), M)
    assert f.thd_dbc == pytest.approx(-70.0, abs=0.1)
    assert f.sndr_db == pytest.approx(-db_sum(-70.0, -50.0, -55.0), abs=0.1)


def test_dc_is_left_out():
    assert spectrum.analyse(sine(KNOWN, offset=0.0), M).thd_dbc == pytest.approx(
        spectrum.analyse(sine(KNOWN, offset=1.5), M).thd_dbc, abs=1e-6)


def test_sndr_and_enob():
    f = spectrum.analyse(sine({3: -62.0}, {12: -65.0}), M)
    sndr = -db_sum(-62.0, -65.0)
    assert f.sndr_db == pytest.approx(sndr, abs=0.1)
    assert f.enob == pytest.approx((sndr - 1.76) / 6.02, abs=0.02)


# the largest spur wins in either order
@pytest.mark.parametrize("third, spur, worst, bin_", [(-60.0, -70.0, -60.0, 29), (-70.0, -60.0, -60.0, 12)])
def test_sfdr_takes_the_largest_spur(third, spur, worst, bin_):
    f = spectrum.analyse(sine({3: third}, {12: spur}), M)
    assert f.sfdr_dbc == pytest.approx(-worst, abs=0.1)
    assert f.spur_bin == bin_


@pytest.mark.parametrize("first, second", [(1.0, 0.5), (0.5, 1.0)])
def test_tone_is_the_largest_bin(first, second):
    x = tone(M, first) + tone(15, second)
    assert spectrum.analyse(x).tone_bin == (M if first > second else 15)


def test_wrong_tone_bin_fails():
    with pytest.raises(spectrum.SpectrumError, match="bin 31, not in bin 15"):
        spectrum.analyse(sine(KNOWN), 15)


def test_tone_whose_harmonics_collide_fails():
    with pytest.raises(spectrum.SpectrumError, match="folds onto"):
        spectrum.analyse(sine(m=16), 16)


def test_nan_fails():
    x = sine(KNOWN)
    x[5] = np.nan
    with pytest.raises(spectrum.SpectrumError):
        spectrum.analyse(x, M)


def test_command_prints_the_figures(tmp_path):
    rec = write_record(tmp_path / "held.dat", sine(KNOWN))
    res = cli("--record", rec, "--samples", N, "--bin", M)
    assert res.returncode == 0, res.stderr
    found = dict(line.split(" = ") for line in res.stdout.splitlines() if " = " in line)
    assert float(found["thd_dbc"]) == pytest.approx(db_sum(*KNOWN.values()), abs=0.1)
    assert float(found["sfdr_dbc"]) == pytest.approx(60.0, abs=0.1)


def test_command_reads_the_run_folder(tmp_path):
    write_record(tmp_path / "held.dat", sine(KNOWN))
    res = subprocess.run([sys.executable, str(ROOT / "tools" / "spectrum.py"), "--record", "held.dat",
                          "--samples", str(N), "--bin", str(M)], capture_output=True, text=True,
                         env={"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin:/bin"}, cwd=ROOT)
    assert res.returncode == 0, res.stderr
    assert "thd_dbc = " in res.stdout


def good_lines():
    return [f" {i:.8e} {v:.8e}" for i, v in enumerate(sine(KNOWN))]


BAD = {
    "short": lambda: [" index held"] + good_lines()[:-1],
    "long": lambda: [" index held"] + good_lines() + [f" {N:.8e} 1.0"],
    "no_header": lambda: good_lines(),
    "empty": lambda: [],
    "garbled_value": lambda: [" index held"] + good_lines()[:10] + [" 1.00000000e+01 1.2x3"] + good_lines()[11:],
    "nan_value": lambda: [" index held"] + good_lines()[:10] + [" 1.00000000e+01 nan"] + good_lines()[11:],
    "three_columns": lambda: [" index held"] + good_lines()[:10] + [" 1.00000000e+01 1.0 2.0"] + good_lines()[11:],
    "skipped_index": lambda: [" index held"] + good_lines()[:10] + good_lines()[11:] + [f" {N:.8e} 1.0"],
}


@pytest.mark.parametrize("case", sorted(BAD))
def test_bad_record_fails_with_no_figure(tmp_path, case):
    rec = tmp_path / "held.dat"
    rec.write_text("\n".join(BAD[case]()) + "\n")
    res = cli("--record", rec, "--samples", N, "--bin", M)
    assert res.returncode != 0
    assert "error:" in res.stderr
    assert " = " not in res.stdout


def test_missing_record_fails_with_no_figure(tmp_path):
    res = cli("--record", tmp_path / "none.dat", "--samples", N, "--bin", M)
    assert res.returncode != 0
    assert "no such record" in res.stderr
    assert " = " not in res.stdout

