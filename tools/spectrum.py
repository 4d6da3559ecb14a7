#!/usr/bin/env python3
"""SNDR, THD, SFDR and ENOB of a coherently sampled sine."""
from __future__ import annotations

import argparse
import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

# THD sums the 2nd to the 9th harmonic
HARMONICS = 9


class SpectrumError(Exception):
    """A record or a tone that can't give the spectrum figures."""


@dataclass
class Figures:
    tone_bin: int
    samples: int
    signal: float
    harmonic_bins: dict[int, int]
    harmonic_powers: dict[int, float]
    thd_dbc: float
    sndr_db: float
    sfdr_dbc: float
    spur_bin: int

    @property
    def enob(self) -> float:
        return (self.sndr_db - 1.76) / 6.02


def bin_powers(samples) -> np.ndarray:
    """Power of each bin from DC to half the sample rate; a sine of amplitude A in one bin reads A**2 / 2."""
    x = np.asarray(samples, dtype=float)
    n = len(x)
    power = np.abs(np.fft.rfft(x)) ** 2 / n**2
    power[1:(n + 1) // 2] *= 2
    return power


def folded_bin(frequency_bin: int, samples: int) -> int:
    """The bin at or below half the sample rate where a tone of the given bin lands after sampling."""
    k = frequency_bin % samples
    return min(k, samples - k)


def harmonic_bins(tone_bin: int, samples: int, harmonics: int = HARMONICS) -> dict[int, int]:
    """Folded bin of each harmonic from the 2nd on. A harmonic that folds onto DC, onto the tone or
    onto another harmonic can't be told apart, so it fails."""
    bins: dict[int, int] = {}
    for h in range(2, harmonics + 1):
        b = folded_bin(h * tone_bin, samples)
        if b in (0, tone_bin) or b in bins.values():
            raise SpectrumError(f"harmonic {h} of bin {tone_bin} folds onto bin {b} of {samples}, "
                                "which is DC, the tone or another harmonic; choose an odd tone bin "
                                "and a record length that is a power of two")
        bins[h] = b
    return bins


def analyse(samples, tone_bin: int | None = None, harmonics: int = HARMONICS) -> Figures:
    """Figures of a record that holds a whole number of periods of one sine. The tone is the largest
    bin other than DC; when tone_bin is given it must be that bin. No window is applied, so a
    record that is not coherent leaks into every bin and reads as noise and distortion."""
    x = np.asarray(samples, dtype=float)
    if x.ndim != 1 or len(x) < 8:
        raise SpectrumError(f"a record of {x.size} samples is too short")
    if not np.all(np.isfinite(x)):
        raise SpectrumError("the record holds a value that is not a number")
    n = len(x)
    power = bin_powers(x)
    found = int(np.argmax(power[1:])) + 1
    if tone_bin is not None and found != tone_bin:
        raise SpectrumError(f"the largest tone is in bin {found}, not in bin {tone_bin}")
    if found * 2 == n:
        raise SpectrumError("the tone is at half the sample rate")
    signal = float(power[found])
    if signal <= 0:
        raise SpectrumError("the record holds no tone")

    bins = harmonic_bins(found, n, harmonics)
    harmonic_power = {h: float(power[b]) for h, b in bins.items()}
    rest = power.copy()
    rest[[0, found]] = 0
    spur = int(np.argmax(rest))
    distortion = sum(harmonic_power.values())
    noise_and_distortion = float(np.sum(rest))

    def db(ratio: float) -> float:
        return 10 * math.log10(ratio) if ratio > 0 else -math.inf

    return Figures(
        tone_bin=found,
        samples=n,
        signal=signal,
        harmonic_bins=bins,
        harmonic_powers=harmonic_power,
        thd_dbc=db(distortion / signal),
        sndr_db=-db(noise_and_distortion / signal),
        sfdr_dbc=-db(float(power[spur]) / signal),
        spur_bin=spur,
    )


def read_record(path, samples: int) -> np.ndarray:
    """The second column of a two-column record (ngspice's wrdata with vector names): a header line
    of two names, then one line a sample, numbered from 0."""
    p = Path(path)
    if not p.is_file():
        raise SpectrumError(f"{p}: no such record")
    lines = [line.split() for line in p.read_text().splitlines() if line.strip()]
    if not lines:
        raise SpectrumError(f"{p}: the record is empty")
    header, rows = lines[0], lines[1:]
    if len(header) != 2 or any(_is_number(w) for w in header):
        raise SpectrumError(f"{p}: the first line is not a header of two names")
    values = []
    for number, words in enumerate(rows):
        try:
            if len(words) != 2:
                raise ValueError
            index, value = float(words[0]), float(words[1])
        except ValueError:
            raise SpectrumError(f"{p}:{number + 2}: unreadable line {' '.join(words)!r}") from None
        if index != number:
            raise SpectrumError(f"{p}:{number + 2}: sample {index:g} where {number} was due")
        if not math.isfinite(value):
            raise SpectrumError(f"{p}:{number + 2}: the sample is not a number")
        values.append(value)
    if len(values) != samples:
        raise SpectrumError(f"{p}: {len(values)} samples where {samples} were due")
    return np.array(values)


def _is_number(word: str) -> bool:
    try:
        float(word)
    except ValueError:
        return False
    return True


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("--record", type=Path, required=True,
                    help="relative paths are taken in $SIGNOFF_DIR when it is set")
    ap.add_argument("--samples", type=int, required=True, help="samples due in the record")
    ap.add_argument("--bin", type=int, required=True, help="the tone's bin")
    ap.add_argument("--harmonics", type=int, default=HARMONICS, help="highest harmonic in THD")
    a = ap.parse_args(argv)
    record = a.record
    if not record.is_absolute() and os.environ.get("SIGNOFF_DIR"):
        record = Path(os.environ["SIGNOFF_DIR"]) / record
    try:
        f = analyse(read_record(record, a.samples), a.bin, a.harmonics)
        figures = {"thd_dbc": f.thd_dbc, "sndr_db": f.sndr_db, "sfdr_dbc": f.sfdr_dbc,
                   "enob": f.enob}
        if not all(math.isfinite(v) for v in figures.values()):
            raise SpectrumError("a figure is not finite: the record holds a pure tone")
    except SpectrumError as exc:
        print(f"spectrum: error: {exc}", file=sys.stderr)
        return 2
    print(f"spectrum: tone in bin {f.tone_bin} of {f.samples}, "
          f"amplitude {math.sqrt(2 * f.signal):.6g}")
    for h, b in f.harmonic_bins.items():
        level = 10 * math.log10(f.harmonic_powers[h] / f.signal) if f.harmonic_powers[h] > 0 else -math.inf
        print(f"spectrum: harmonic {h} in bin {b}: {level:.2f} dBc")
    print(f"spectrum: largest spur in bin {f.spur_bin}")
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
