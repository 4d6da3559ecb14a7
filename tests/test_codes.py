import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import codes  # noqa: E402

W = (1, 2, 3, 4, 8, 16, 32, 64, 128, 256)
T = 38.4615e-9
VDD = 1.8
STEP = 0.05e-9


def decisions_for(code):
    """Decisions that a converter with weights W gives for a code (greedy, largest first)."""
    rest, out = code, []
    for wk in sorted(W, reverse=True):
        d = int(rest >= 2 * wk)
        rest -= 2 * wk * d
        out.append(d)
    assert rest in (0, 1)
    return out + [rest]


def record(path, conversions, delay=1e-9, swap=False, dout_of=None, valid_from=1,
           pulses=11, extra_columns=()):
    """A synthetic wrdata record with 2 T of reset, conversions of 13 T and one more cycle 0.

    The comparator answers `delay` after each clkc rise and holds through reset. dout and valid
    change on the rising edge of the next cycle 0."""
    n = len(conversions)
    t = np.arange(0, (2 + 13 * n + 1) * T, STEP)
    clk = np.where((t % T) < T / 2, VDD, 0.0)
    smp = np.zeros_like(t)
    clkc = np.zeros_like(t)
    cmpp = np.zeros_like(t)
    cmpn = np.zeros_like(t)
    valid = np.zeros_like(t)
    dout = np.zeros((codes.BITS, len(t)))
    for j, code in enumerate(conversions):
        c0 = (2 + 13 * j) * T
        smp[(t >= c0) & (t < c0 + 1.5 * T)] = VDD
        for k, d in enumerate(decisions_for(code)):
            if k >= pulses:
                break
            rise = c0 + (k + 2) * T
            clkc[(t >= rise) & (t < rise + T / 2)] = VDD
            after = t >= rise + delay
            hi, lo = (cmpn, cmpp) if swap else (cmpp, cmpn)
            hi[after] = VDD * d
            lo[after] = VDD * (1 - d)
        end = c0 + 13 * T
        shown = code if dout_of is None else dout_of(code)
        for b in range(codes.BITS):
            dout[b][t >= end] = VDD * ((shown >> b) & 1)
        if j + 1 >= valid_from:
            valid[t >= end] = VDD
    if valid_from == 0:
        valid[:] = VDD
    last = (2 + 13 * n) * T
    smp[(t >= last) & (t < last + 1.5 * T)] = VDD
    cols = {"time": t, "v(clk)": clk, "v(vddd)": np.full_like(t, VDD), "v(xadc.smp)": smp,
            "v(xadc.clkc)": clkc, "v(xadc.cmpp)": cmpp, "v(xadc.cmpn)": cmpn, "v(valid)": valid}
    for b in range(codes.BITS):
        cols[f"v(dout{b})"] = dout[b]
    for name in extra_columns:
        cols[name] = np.zeros_like(t)
    names = list(cols)
    with open(path, "w") as f:
        f.write(" ".join(names) + "\n")
        for row in zip(*cols.values()):
            f.write(" ".join(f"{x:.8e}" for x in row) + "\n")
    return path


def run(tmp_path, rec, *extra):
    return subprocess.run([sys.executable, str(ROOT / "tools" / "codes.py"), "--record", str(rec),
                           "--weights", str(ROOT / "spice" / "weights.spice"), *extra],
                          capture_output=True, text=True, cwd=ROOT)


# code from its decisions

def test_rebuild_known_codes():
    assert codes.rebuild([1] + [0] * 10, W) == 512
    assert codes.rebuild([0] * 10 + [1], W) == 1
    assert codes.rebuild([1] * 11, W) == 2 * 515 - 1
    assert codes.rebuild([0, 0, 0, 0, 0, 0, 0, 0, 0, 1, 0], W) == 2
    assert codes.rebuild([0] * 11, W) == 0


def test_rebuild_wrong_count_fails():
    with pytest.raises(codes.CodesError):
        codes.rebuild([1] * 10, W)


# the record

def test_known_codes(tmp_path):
    want = [123, 515, 1000]
    rec = record(tmp_path / "r.txt", want)
    convs = codes.conversions(codes.read_record(rec), W)
    assert [c.dout for c in convs] == want
    assert [c.rebuilt for c in convs] == want
    assert convs[0].decisions == decisions_for(123)


def repeat_row(path, index, shift=0.0):
    """The record with row index written twice, the copy's time moved by shift."""
    lines = path.read_text().splitlines()
    words = lines[index + 1].split()
    words[0] = repr(float(words[0]) + shift)
    lines.insert(index + 2, " ".join(words))
    path.write_text("\n".join(lines) + "\n")
    return path


def test_repeated_time_reads_the_same_codes(tmp_path):
    # steps finer than the printed digits repeat a time; an edge there still counts once
    want = [123, 515, 1000]
    rec = record(tmp_path / "r.txt", want)
    edge = int(round(16 * T / STEP))
    repeat_row(rec, edge)
    repeat_row(rec, 100)
    convs = codes.conversions(codes.read_record(rec), W)
    assert [c.dout for c in convs] == want


def test_time_falling_back_fails(tmp_path):
    rec = repeat_row(record(tmp_path / "r.txt", [123, 515]), 100, shift=-STEP / 2)
    with pytest.raises(codes.CodesError, match="time falls back"):
        codes.read_record(rec)


def test_command_prints_codes_and_mid_error(tmp_path):
    rec = record(tmp_path / "r.txt", [100, 580, 900])
    res = run(tmp_path, rec, "--levels=-0.8,0.13,0.8")
    assert res.returncode == 0, res.stderr
    assert "code_1 = 100\ncode_2 = 580\ncode_3 = 900\n" in res.stdout
    assert "mid_err_lsb = 15.000" in res.stdout


def test_relative_record_in_signoff_dir(tmp_path):
    record(tmp_path / "conversion.rec", [7, 8, 9])
    res = subprocess.run([sys.executable, str(ROOT / "tools" / "codes.py"), "--record",
                          "conversion.rec"], capture_output=True, text=True, cwd=ROOT,
                         env={"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin:/bin"})
    assert res.returncode == 0, res.stderr
    assert "code_3 = 9" in res.stdout


def test_decision_taken_at_the_falling_edge(tmp_path):
    # answers 10 ns late, so the rising edge still shows the previous one
    rec = record(tmp_path / "r.txt", [333], delay=10e-9)
    assert codes.conversions(codes.read_record(rec), W)[0].rebuilt == 333


def test_swapped_comparator_outputs_fail(tmp_path):
    rec = record(tmp_path / "r.txt", [333], swap=True)
    with pytest.raises(codes.CodesError, match="decisions give 696"):
        codes.conversions(codes.read_record(rec), W)


def test_dout_off_by_factor_two_fails(tmp_path):
    rec = record(tmp_path / "r.txt", [300], dout_of=lambda c: c // 2)
    with pytest.raises(codes.CodesError, match="dout 150, decisions give 300"):
        codes.conversions(codes.read_record(rec), W)


def test_valid_early_fails(tmp_path):
    rec = record(tmp_path / "r.txt", [10, 20], valid_from=0)
    with pytest.raises(codes.CodesError, match="before the first"):
        codes.conversions(codes.read_record(rec), W)


def test_valid_late_fails(tmp_path):
    rec = record(tmp_path / "r.txt", [10, 20], valid_from=2)
    with pytest.raises(codes.CodesError, match="valid low"):
        codes.conversions(codes.read_record(rec), W)


def test_missing_decision_fails(tmp_path):
    rec = record(tmp_path / "r.txt", [10], pulses=10)
    with pytest.raises(codes.CodesError, match="10 clkc pulses"):
        codes.conversions(codes.read_record(rec), W)


def test_extra_column_is_ignored(tmp_path):
    rec = record(tmp_path / "r.txt", [44], extra_columns=("v(xadc.topp)",))
    assert codes.conversions(codes.read_record(rec), W)[0].dout == 44


# middle code error

@pytest.mark.parametrize("mid, err", [(565, 0.0), (580, 15.0), (550, 15.0)])
def test_mid_error(mid, err):
    assert codes.mid_error([100, mid, 900], [-0.8, 0.13, 0.8]) == pytest.approx(err)


def test_mid_error_falling_line():
    assert codes.mid_error([900, 435, 100], [-0.8, 0.13, 0.8]) == pytest.approx(0.0)


def test_mid_error_needs_three_increasing_levels():
    with pytest.raises(codes.CodesError):
        codes.mid_error([1, 2], [0.1, 0.2])
    with pytest.raises(codes.CodesError):
        codes.mid_error([1, 2, 3], [0.8, 0.13, -0.8])


# missing or garbled input

def test_missing_record_fails(tmp_path):
    res = run(tmp_path, tmp_path / "none.rec")
    assert res.returncode == 2 and "no such record" in res.stderr and "=" not in res.stdout


def test_empty_record_fails(tmp_path):
    (tmp_path / "r.txt").write_text("")
    with pytest.raises(codes.CodesError):
        codes.read_record(tmp_path / "r.txt")


def test_missing_column_fails(tmp_path):
    rec = record(tmp_path / "r.txt", [5])
    lines = rec.read_text().splitlines()
    lines[0] = lines[0].replace("v(xadc.cmpn)", "v(xadc.other)")
    rec.write_text("\n".join(lines) + "\n")
    with pytest.raises(codes.CodesError, match="missing columns cmpn"):
        codes.read_record(rec)


def test_garbled_number_fails(tmp_path):
    rec = record(tmp_path / "r.txt", [5])
    lines = rec.read_text().splitlines()
    lines[40] = lines[40].replace("e", "x", 1)
    rec.write_text("\n".join(lines) + "\n")
    res = run(tmp_path, rec)
    assert res.returncode == 2 and "unreadable number" in res.stderr


def test_short_row_fails(tmp_path):
    rec = record(tmp_path / "r.txt", [5])
    lines = rec.read_text().splitlines()
    lines[40] = " ".join(lines[40].split()[:-1])
    rec.write_text("\n".join(lines) + "\n")
    with pytest.raises(codes.CodesError):
        codes.read_record(rec)


def test_record_cut_before_the_code_fails(tmp_path):
    rec = record(tmp_path / "r.txt", [5])
    lines = rec.read_text().splitlines()
    rec.write_text("\n".join(lines[:len(lines) // 2]) + "\n")
    with pytest.raises(codes.CodesError):
        codes.conversions(codes.read_record(rec), W)


def test_no_logic_supply_fails(tmp_path):
    rec = record(tmp_path / "r.txt", [5])
    data = codes.read_record(rec)
    data["vddd"] = np.zeros_like(data["vddd"])
    with pytest.raises(codes.CodesError, match="no logic supply"):
        codes.conversions(data, W)


def test_garbled_levels_fail(tmp_path):
    rec = record(tmp_path / "r.txt", [1, 2, 3])
    res = run(tmp_path, rec, "--levels=-0.8,x,0.8")
    assert res.returncode == 2 and "mid_err_lsb" not in res.stdout


# linearity and mean shift

def test_best_fit_error_known_bump():
    levels = [-0.9, -0.54, -0.18, 0.18, 0.54, 0.9]
    line = [515 + 520 * x for x in levels]
    assert codes.best_fit_error(line, levels) == pytest.approx(0, abs=1e-9)
    bumped = list(line)
    bumped[2] += 3
    # a least-squares line through six evenly spaced points moves by the bump's share
    x = np.array(levels)
    hat = 1 / 6 + (x[2] - x.mean()) ** 2 / np.sum((x - x.mean()) ** 2)
    assert codes.best_fit_error(bumped, levels) == pytest.approx(3 * (1 - hat), rel=1e-9)


def test_best_fit_error_any_order_and_gain():
    levels = [0.9, -0.9, 0.18, -0.18, 0.54, -0.54]
    found = [515 + 1.07 * 515 * x for x in levels]
    found[0] += 2
    x = np.array(levels)
    hat = 1 / 6 + 0.81 / np.sum(x ** 2)
    forward = codes.best_fit_error(found, levels)
    backward = codes.best_fit_error(found[::-1], levels[::-1])
    assert forward == pytest.approx(2 * (1 - hat), rel=1e-9)
    assert backward == pytest.approx(forward, rel=1e-9)


def test_best_fit_error_needs_distinct_levels():
    with pytest.raises(codes.CodesError):
        codes.best_fit_error([1, 2, 3], [0.1, 0.1, 0.2])
    with pytest.raises(codes.CodesError):
        codes.best_fit_error([1, 2], [0.1, 0.2])
    with pytest.raises(codes.CodesError):
        codes.best_fit_error([1, 2, 3], [0.1, 0.2])


def test_mean_shift_known_answers():
    quiet = [990, 990, 991, 990, 991, 991, 991, 991]
    assert codes.mean_shift(quiet, [c + 1 for c in quiet]) == pytest.approx(1.0)
    assert codes.mean_shift(quiet, [c - 2 for c in quiet]) == pytest.approx(2.0)
    assert codes.mean_shift([c + 1 for c in quiet], quiet) == pytest.approx(1.0)
    half = list(quiet)
    half[0] += 4
    assert codes.mean_shift(quiet, half) == pytest.approx(0.5)


def test_mean_shift_needs_equal_counts():
    with pytest.raises(codes.CodesError):
        codes.mean_shift([1] * 8, [1] * 7)
    with pytest.raises(codes.CodesError):
        codes.mean_shift([1], [1])
