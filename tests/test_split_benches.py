import importlib.util
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tests"))
from test_codes import record  # noqa: E402


def bench(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "benches" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def fake_runs(monkeypatch, module, tmp_path, codes_of):
    """Each part's simulation replaced by a record of the given codes."""
    def run(parts, folder, header, cells, root):
        out = {}
        for name, (deck, params) in parts.items():
            sub = tmp_path / name
            sub.mkdir()
            record(sub / "conversion.rec", codes_of(name, params))
            out[name] = sub
        return out
    monkeypatch.setattr(module.run_parts, "environment",
                        lambda: (tmp_path, tmp_path, tmp_path, ROOT))
    monkeypatch.setattr(module.run_parts, "run", run)


def figures(out):
    return {l.split(" = ")[0]: float(l.split(" = ")[1]) for l in out.splitlines() if " = " in l}


def test_supply_bounce_shift(monkeypatch, tmp_path, capsys):
    module = bench("supply_bounce")
    quiet = [990, 990, 991, 990, 991, 991, 991, 992]
    fake_runs(monkeypatch, module, tmp_path,
              lambda name, p: quiet if p["bounce"] == "0" else [c - 2 for c in quiet])
    assert module.main() == 0
    got = figures(capsys.readouterr().out)
    assert got["shift_lsb"] == pytest.approx(2.0)
    assert got["quiet_mean"] == pytest.approx(sum(quiet) / 8)


def test_supply_bounce_short_run_fails(monkeypatch, tmp_path, capsys):
    module = bench("supply_bounce")
    fake_runs(monkeypatch, module, tmp_path, lambda name, p: [990] * 7)
    assert module.main() != 0
    assert "shift_lsb" not in capsys.readouterr().out


def ideal(x):
    return round(515 + 500 * x)


def test_dc_linearity_known_bump(monkeypatch, tmp_path, capsys):
    module = bench("dc_linearity")

    def codes_of(name, params):
        levels = [float(params[f"x{i}"]) for i in (1, 2, 3)]
        return [ideal(x) + (4 if x == 0.18 else 0) for x in levels]
    fake_runs(monkeypatch, module, tmp_path, codes_of)
    assert module.main() == 0
    out = capsys.readouterr().out
    lines = [l for l in out.splitlines() if l.startswith("dc_linearity: input")]
    assert [float(l.split()[2]) for l in lines] == [-0.9, -0.54, -0.18, 0.18, 0.54, 0.9]
    # a 4-code bump at one of six evenly spaced levels leaves 4 (1 - hat) after the fit
    levels = [-0.9, -0.54, -0.18, 0.18, 0.54, 0.9]
    hat = 1 / 6 + 0.18 ** 2 / sum(x * x for x in levels)
    assert figures(out)["inl_lsb"] == pytest.approx(4 * (1 - hat), abs=1e-3)


def test_dc_linearity_lost_code_fails(monkeypatch, tmp_path, capsys):
    module = bench("dc_linearity")
    fake_runs(monkeypatch, module, tmp_path,
              lambda name, p: [ideal(float(p["x1"])), ideal(float(p["x2"]))])
    assert module.main() != 0
    assert "inl_lsb" not in capsys.readouterr().out
