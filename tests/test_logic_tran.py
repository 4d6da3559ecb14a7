"""The logic's transistor-level run at five corners of process, supply and temperature."""
import os
import re
import subprocess
import time
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
NETLIST = ROOT / "build" / "logic" / "sar_logic.spice"
CODE = 719

# tt 27 C 1.8 V, ss -40 C 1.62 V, ss 85 C 1.62 V, ff -40 C 1.98 V, ff 85 C 1.62 V
DECKS = ["sar_logic_tt.sp", "sar_logic_ss.sp", "sar_logic_ss_hot.sp", "sar_logic_ff_cold.sp",
         "sar_logic_ff_hot_low.sp"]

# without these two lines ngspice spends minutes expanding the netlist's cells
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\n"

TIMEOUT_S = 1800


def start(deck, folder):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    log = open(folder / "run.log", "w")
    env = dict(os.environ, PDK_ROOT=os.environ.get("PDK_ROOT", "/opt/pdk"))
    proc = subprocess.Popen(["ngspice", "-b", str(deck)], cwd=folder, stdout=log,
                            stderr=subprocess.STDOUT, env=env)
    return proc, log


class Runs:
    """Decks started together, each in its own folder, and waited for once."""

    def __init__(self, decks):
        self.decks = list(decks)
        self.base = None
        self.running = {}
        self.results = None

    def start(self, base):
        self.base = base
        deadline = time.monotonic() + TIMEOUT_S
        for deck in self.decks:
            proc, log = start(deck, base / deck.stem)
            self.running[deck.name] = (proc, log, deadline)

    def wait(self):
        """{deck name: (exit code, log)}"""
        if self.results is None:
            self.results = {}
            while self.running:
                for name, (proc, log, deadline) in list(self.running.items()):
                    code = proc.poll()
                    if code is None and time.monotonic() > deadline:
                        proc.kill()
                        proc.wait()
                        code = "timeout"
                    if code is not None:
                        log.close()
                        text = (self.base / Path(name).stem / "run.log").read_text()
                        self.results[name] = (code, text)
                        del self.running[name]
                time.sleep(1)
        return self.results

    def stop(self):
        for proc, log, _ in self.running.values():
            proc.kill()
            proc.wait()
            log.close()
        self.running = {}


def run_all(decks, base):
    runs = Runs(decks)
    runs.start(base)
    return runs.wait()


# tests/conftest.py starts these once collection is done, so that they run beside the other tests
CROSSINGS = Runs(CASES / d for d in DECKS)


def figure(log, name):
    found = re.findall(rf"^{name} = (\S+)", log, re.M)
    return float(found[-1]) if found else None


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    assert NETLIST.is_file(), f"{NETLIST.relative_to(ROOT)} is missing: run make logic"
    if CROSSINGS.base is None:
        CROSSINGS.start(tmp_path_factory.mktemp("logic_tran"))
    return CROSSINGS.wait()


@pytest.mark.parametrize("deck", DECKS)
def test_crossing_passes(runs, deck):
    code, log = runs[deck]
    assert code == 0, f"{deck}: ngspice exit {code}"
    fails = re.findall(r"^FAIL .*", log, re.M)
    assert "sar_logic_tran: PASS" in log, f"{deck}: {fails or 'no verdict'}"
    assert figure(log, "code") == CODE


def test_missing_netlist_fails(tmp_path):
    # the same tt deck with its include pointing at a netlist that does not exist
    body = (CASES / "sar_logic_tran.inc").read_text()
    body = body.replace("../../build/logic/sar_logic.spice", str(tmp_path / "none.spice"))
    assert str(tmp_path / "none.spice") in body
    (tmp_path / "tran.inc").write_text(body)
    deck = (CASES / "sar_logic_tt.sp").read_text().replace("sar_logic_tran.inc",
                                                           str(tmp_path / "tran.inc"))
    (tmp_path / "deck.sp").write_text(deck)
    results = run_all([tmp_path / "deck.sp"], tmp_path / "runs")
    code, log = results["deck.sp"]
    assert "sar_logic_tran: PASS" not in log
    assert figure(log, "code") != CODE
