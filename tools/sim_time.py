#!/usr/bin/env python3
"""Summed elapsed time of the ngspice runs whose logs lie under the given folders."""
from __future__ import annotations

import argparse
import re
import sys
from pathlib import Path

ELAPSED = re.compile(r"^Total elapsed time \(seconds\) =\s*(\S+)\s*$", re.M)


class SimTimeError(Exception):
    pass


def elapsed(text: str) -> float | None:
    """The last elapsed time a log prints, or None when it prints none."""
    found = ELAPSED.findall(text)
    if not found:
        return None
    try:
        value = float(found[-1])
    except ValueError:
        raise SimTimeError(f"unreadable elapsed time {found[-1]!r}") from None
    if not 0 <= value < 1e6:
        raise SimTimeError(f"elapsed time {value} out of range")
    return value


def collect(folders) -> tuple[list[tuple[Path, float]], list[Path]]:
    timed, untimed = [], []
    for folder in folders:
        folder = Path(folder)
        if not folder.is_dir():
            raise SimTimeError(f"{folder}: no such folder")
        for log in sorted(folder.rglob("run.log")):
            try:
                value = elapsed(log.read_text(errors="replace"))
            except SimTimeError as exc:
                raise SimTimeError(f"{log}: {exc}") from None
            if value is None:
                untimed.append(log)
            else:
                timed.append((log, value))
    return timed, untimed


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("folders", nargs="+", type=Path)
    a = ap.parse_args(argv)
    try:
        timed, untimed = collect(a.folders)
    except SimTimeError as exc:
        print(f"sim_time: error: {exc}", file=sys.stderr)
        return 2
    total = sum(v for _, v in timed)
    longest = sorted(timed, key=lambda t: t[1], reverse=True)[:5]
    for log, value in longest:
        print(f"sim_time: {value:8.0f} s  {log}")
    print(f"sim_time: {len(timed)} ngspice runs, summed elapsed {total:.0f} s ({total / 60:.1f} min)")
    if untimed:
        print(f"sim_time: {len(untimed)} logs print no elapsed time and are not in the sum, "
              f"e.g. {untimed[0]}")
    if not timed:
        print("sim_time: error: no ngspice run printed an elapsed time", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
