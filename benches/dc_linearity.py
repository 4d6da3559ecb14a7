"""dc_linearity: six inputs over +-90 % of full scale, three to a conversion deck, side by side."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import codes  # noqa: E402
import run_parts  # noqa: E402

PARTS = {"low": (-0.9, -0.18, 0.54), "high": (-0.54, 0.18, 0.9)}


def main() -> int:
    try:
        header, cells, folder, root = run_parts.environment()
        deck = root / "benches" / "conversion.sp"
        parts = {name: (deck, {f"x{i}": str(x) for i, x in enumerate(levels, 1)})
                 for name, levels in PARTS.items()}
        runs = run_parts.run(parts, folder, header, cells, root)
        w = codes.read_spice_weights(root / "spice" / "weights.spice").w
        points = []
        for name, sub in runs.items():
            found = [c.dout for c in codes.conversions(
                codes.read_record(sub / "conversion.rec"), w)]
            if len(found) != len(PARTS[name]):
                raise codes.CodesError(f"{name}: {len(found)} codes, not {len(PARTS[name])}")
            points += zip(PARTS[name], found)
        points.sort()
        for x, code in points:
            print(f"dc_linearity: input {x:+.2f} of full scale, code {code}")
        levels, found = zip(*points)
        print(f"inl_lsb = {codes.best_fit_error(list(found), list(levels)):.3f}")
    except (run_parts.PartsError, codes.CodesError, codes.WeightsError) as exc:
        print(f"dc_linearity: error: {exc}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
