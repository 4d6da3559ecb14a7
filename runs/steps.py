"""Inputs stepped from 0.600 to 0.610 V under the bounce, each code against the six-input line."""
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import codes  # noqa: E402
import run_parts  # noqa: E402

SIX = {"low": (-0.9, -0.18, 0.54), "high": (-0.54, 0.18, 0.9)}
FIRST, LAST, STEPS = 0.600, 0.610, 8


def main() -> int:
    try:
        header, cells, folder, root = run_parts.environment()
        step = (LAST - FIRST) / (STEPS - 1)
        inputs = [FIRST + k * step for k in range(STEPS)]
        w = codes.read_spice_weights(root / "spice" / "weights.spice").w

        # the six-input line and the steps under the bounce, side by side
        conversion = root / "benches" / "conversion.sp"
        parts = {name: (conversion, {f"x{i}": str(x) for i, x in enumerate(levels, 1)})
                 for name, levels in SIX.items()}
        parts["steps"] = (root / "benches" / "supply_bounce.sp",
                          {"bounce": "0.1", "first": f"{FIRST}", "step": f"{step:.6e}"})
        runs = run_parts.run(parts, folder, header, cells, root)

        points = []
        for name, levels in SIX.items():
            found = [c.dout for c in codes.conversions(
                codes.read_record(runs[name] / "conversion.rec"), w)]
            points += zip(levels, found)
        levels, found = zip(*sorted(points))
        slope, offset = codes.line_fit(list(found), [1.2 * x for x in levels])
        stepped = [c.dout for c in codes.conversions(
            codes.read_record(runs["steps"] / "conversion.rec"), w)]
        if len(stepped) != STEPS:
            raise codes.CodesError(f"{len(stepped)} stepped codes, not {STEPS}")
        worst = 0.0
        for v, code in zip(inputs, stepped):
            error = code - (slope * v + offset)
            worst = max(worst, abs(error))
            print(f"steps: input {v * 1e3:.3f} mV, code {code}, error {error:+.3f} LSB")
        print(f"max_err_lsb = {worst:.3f}")
    except (run_parts.PartsError, codes.CodesError, codes.WeightsError) as exc:
        print(f"steps: error: {exc}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
