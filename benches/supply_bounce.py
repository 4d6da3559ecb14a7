"""supply_bounce: the same eight dithered conversions quiet and with vddd bouncing, side by side."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import codes  # noqa: E402
import run_parts  # noqa: E402

CONVERSIONS = 8


def main() -> int:
    try:
        header, cells, folder, root = run_parts.environment()
        deck = root / "benches" / "supply_bounce.sp"
        runs = run_parts.run({"quiet": (deck, {"bounce": "0"}),
                              "bouncing": (deck, {"bounce": "0.1"})}, folder, header, cells, root)
        w = codes.read_spice_weights(root / "spice" / "weights.spice").w
        found = {}
        for name, sub in runs.items():
            found[name] = [c.dout for c in codes.conversions(
                codes.read_record(sub / "conversion.rec"), w)]
            if len(found[name]) != CONVERSIONS:
                raise codes.CodesError(f"{name}: {len(found[name])} codes, not {CONVERSIONS}")
            print(f"{name}: codes {' '.join(map(str, found[name]))}")
        print(f"quiet_mean = {sum(found['quiet']) / CONVERSIONS:.3f}")
        print(f"bouncing_mean = {sum(found['bouncing']) / CONVERSIONS:.3f}")
        print(f"shift_lsb = {codes.mean_shift(found['quiet'], found['bouncing']):.3f}")
    except (run_parts.PartsError, codes.CodesError, codes.WeightsError) as exc:
        print(f"supply_bounce: error: {exc}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
