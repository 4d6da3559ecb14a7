#!/usr/bin/env python3
"""Output codes of a whole-converter transient, read from dout and rebuilt from the decisions."""
from __future__ import annotations

import argparse
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from weights import WeightsError, read_spice_weights  # noqa: E402

BITS = 11
SIGNALS = ("clk", "vddd", "smp", "clkc", "cmpp", "cmpn", "valid") + tuple(
    f"dout{b}" for b in range(BITS))

# dout is read this long after the rising edge that registers it, decisions this long before
# the falling edge of clkc that captures them
DOUT_DELAY = 5e-9
CAPTURE_LEAD = 0.2e-9


class CodesError(Exception):
    """A record that can't give codes."""


@dataclass
class Conversion:
    start: float
    decisions: list[int]
    rebuilt: int
    dout: int
    valid: bool


def signal_name(column: str) -> str:
    name = column.strip().lower()
    m = re.fullmatch(r"v\((.+)\)", name)
    if m:
        name = m.group(1)
    return name.rsplit(".", 1)[-1]


def read_record(path) -> dict[str, np.ndarray]:
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    p = Path(path)
    if not p.is_file():
        raise CodesError(f"{p}: no such record")
    lines = [l for l in p.read_text().splitlines() if l.strip()]
    if len(lines) < 3:
        raise CodesError(f"{p}: fewer than two samples")
    header = lines[0].split()
    if not header or header[0] != "time":
        raise CodesError(f"{p}: the first line is not a header starting with 'time'")
    names = ["time"] + [signal_name(c) for c in header[1:]]
    if len(set(names)) != len(names):
        raise CodesError(f"{p}: two columns name the same signal")
    missing = [s for s in SIGNALS if s not in names]
    if missing:
        raise CodesError(f"{p}: missing columns {', '.join(missing)}")
    try:
        data = np.array([[float(x) for x in l.split()] for l in lines[1:]])
    except ValueError as exc:
        raise CodesError(f"{p}: unreadable number: {exc}") from exc
    if data.ndim != 2 or data.shape[1] != len(names):
        raise CodesError(f"{p}: rows do not all have {len(names)} columns")
    if not np.all(np.isfinite(data)):
        raise CodesError(f"{p}: a value is not finite")
    rec = dict(zip(names, data.T))
    # ngspice can take steps finer than the record prints, so a time may repeat, never fall
    if np.any(np.diff(rec["time"]) < 0):
        raise CodesError(f"{p}: time falls back")
    return rec


def crossings(t: np.ndarray, y: np.ndarray, level: float, rising: bool) -> np.ndarray:
    """Times where y crosses level in one direction, linearly interpolated."""
    above = y > level
    idx = np.nonzero(above[1:] != above[:-1])[0]
    idx = idx[above[idx + 1] == rising]
    y0, y1 = y[idx], y[idx + 1]
    return t[idx] + (level - y0) / (y1 - y0) * (t[idx + 1] - t[idx])


def rebuild(decisions: list[int], w: tuple[int, ...]) -> int:
    """dout from d1 .. d11: d_k moves the k-th largest weight, which carries 2 w; d11 is the LSB."""
    if len(decisions) != len(w) + 1:
        raise CodesError(f"{len(decisions)} decisions for {len(w)} capacitors")
    largest_first = sorted(w, reverse=True)
    return sum(2 * wk * d for wk, d in zip(largest_first, decisions)) + decisions[-1]


def conversions(rec: dict[str, np.ndarray], w: tuple[int, ...]) -> list[Conversion]:
    t = rec["time"]
    half = float(np.median(rec["vddd"])) / 2
    if half <= 0.2:
        raise CodesError(f"vddd reads {2 * half:.3f} V: no logic supply in the record")

    def at(name: str, when: float) -> bool:
        return bool(np.interp(when, t, rec[name]) > half)

    starts = crossings(t, rec["smp"], half, True)
    clkc_rise = crossings(t, rec["clkc"], half, True)
    clkc_fall = crossings(t, rec["clkc"], half, False)
    if len(starts) < 2:
        raise CodesError("fewer than two rising edges of smp: no whole conversion")
    out = []
    for begin, end in zip(starts[:-1], starts[1:]):
        if end + DOUT_DELAY > t[-1]:
            break
        falls = clkc_fall[(clkc_fall > begin) & (clkc_fall < end)]
        rises = clkc_rise[(clkc_rise > begin) & (clkc_rise < end)]
        if len(falls) != len(w) + 1 or len(rises) != len(falls) or np.any(rises > falls):
            raise CodesError(f"conversion from {begin * 1e9:.1f} ns has {len(rises)} clkc "
                             f"pulses, not {len(w) + 1}")
        decisions = []
        for f in falls:
            p, n = at("cmpp", f - CAPTURE_LEAD), at("cmpn", f - CAPTURE_LEAD)
            decisions.append(int(p and not n))
        read = end + DOUT_DELAY
        dout = sum(1 << b for b in range(BITS) if at(f"dout{b}", read))
        out.append(Conversion(begin, decisions, rebuild(decisions, w), dout, at("valid", read)))
    if not out:
        raise CodesError("the record ends before the first conversion's code")
    if at("valid", starts[0] + DOUT_DELAY):
        raise CodesError("valid is high before the first conversion ends")
    for c in out:
        if not c.valid:
            raise CodesError(f"conversion from {c.start * 1e9:.1f} ns ends with valid low")
        if c.dout != c.rebuilt:
            raise CodesError(f"conversion from {c.start * 1e9:.1f} ns: dout {c.dout}, "
                             f"decisions give {c.rebuilt}")
    return out


def mid_error(codes: list[int], levels: list[float]) -> float:
    """Distance of the middle code from the line through the outer two, in codes (LSB)."""
    if len(codes) != 3 or len(levels) != 3:
        raise CodesError(f"{len(codes)} codes for {len(levels)} levels, not 3 and 3")
    (c1, c2, c3), (x1, x2, x3) = codes, levels
    if not x1 < x2 < x3:
        raise CodesError("levels are not increasing")
    return abs(c2 - (c1 + (c3 - c1) * (x2 - x1) / (x3 - x1)))


def line_fit(codes: list[int], levels: list[float]) -> tuple[float, float]:
    """Slope and offset of the least-squares line of code against level."""
    if len(codes) != len(levels) or len(codes) < 3:
        raise CodesError(f"{len(codes)} codes for {len(levels)} levels, not three or more of each")
    if len(set(levels)) != len(levels):
        raise CodesError("two levels are equal")
    slope, offset = np.polyfit(np.asarray(levels, float), np.asarray(codes, float), 1)
    return float(slope), float(offset)


def best_fit_error(codes: list[int], levels: list[float]) -> float:
    """Largest distance of a code from the least-squares line through all of them, in codes."""
    slope, offset = line_fit(codes, levels)
    x, y = np.asarray(levels, float), np.asarray(codes, float)
    return float(np.max(np.abs(y - (slope * x + offset))))


def mean_shift(quiet: list[int], bouncing: list[int]) -> float:
    """Distance between the mean codes of the same inputs converted quiet and bouncing."""
    if len(quiet) != len(bouncing) or len(quiet) < 2:
        raise CodesError(f"{len(quiet)} quiet and {len(bouncing)} bouncing codes, "
                         "not two or more of each")
    return abs(float(np.mean(bouncing)) - float(np.mean(quiet)))


def parse_levels(text: str) -> list[float]:
    try:
        return [float(x) for x in text.split(",")]
    except ValueError as exc:
        raise CodesError(f"levels {text!r}: {exc}") from exc


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("--record", type=Path, required=True,
                    help="wrdata file; relative paths are taken in $SIGNOFF_DIR when it is set")
    ap.add_argument("--weights", type=Path, default=Path("spice/weights.spice"))
    ap.add_argument("--levels", help="three input levels as shares of full scale, for mid_err_lsb")
    a = ap.parse_args(argv)
    record = a.record
    if not record.is_absolute() and os.environ.get("SIGNOFF_DIR"):
        record = Path(os.environ["SIGNOFF_DIR"]) / record
    try:
        w = read_spice_weights(a.weights).w
        convs = conversions(read_record(record), w)
        codes = [c.dout for c in convs]
        for i, c in enumerate(convs, 1):
            print(f"code_{i} = {c.dout}")
        if a.levels is not None:
            print(f"mid_err_lsb = {mid_error(codes, parse_levels(a.levels)):.3f}")
    except (CodesError, WeightsError) as exc:
        print(f"codes: error: {exc}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
