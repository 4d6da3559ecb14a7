import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import sim_time  # noqa: E402

LOG = "Total analysis time (seconds) = 9.5\nTotal elapsed time (seconds) = {} \n"


def write(folder, name, text):
    p = folder / name / "run.log"
    p.parent.mkdir(parents=True)
    p.write_text(text)
    return p


def test_sum_of_two_runs(tmp_path, capsys):
    write(tmp_path, "a", LOG.format(12.5))
    write(tmp_path, "b/c", LOG.format(30))
    assert sim_time.main([str(tmp_path)]) == 0
    assert "2 ngspice runs, summed elapsed 42 s" in capsys.readouterr().out


def test_last_elapsed_line_counts(tmp_path):
    assert sim_time.elapsed(LOG.format(1) + LOG.format(7)) == 7


def test_untimed_log_listed_not_summed(tmp_path, capsys):
    write(tmp_path, "a", LOG.format(100))
    write(tmp_path, "b", "x = 1\n")
    assert sim_time.main([str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert "summed elapsed 100 s" in out and "1 logs print no elapsed time" in out


def test_garbled_time_fails(tmp_path):
    write(tmp_path, "a", LOG.format("1.2.3"))
    assert sim_time.main([str(tmp_path)]) == 2


def test_no_timed_run_fails(tmp_path):
    write(tmp_path, "a", "nothing\n")
    assert sim_time.main([str(tmp_path)]) == 2


def test_missing_folder_fails(tmp_path):
    assert sim_time.main([str(tmp_path / "none")]) == 2
