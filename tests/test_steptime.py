"""The step table of scripts/timed (iltri/steptime.py): rows written are read
back unchanged, a garbled row or a missing header is refused, the wrapper
passes the step's exit code on (pytest's 5, no test collected, included) and
records the step's CPU time, and `--table` fails on a garbled table or a step
that did not run or did not pass."""
from __future__ import annotations

import os
import signal
import subprocess
import sys
import time

import pytest

from iltri import steptime
from iltri.spec import ROOT

TIMED = ROOT / "scripts" / "timed"


def _rows():
    return [steptime.Row("gds", 0, 12.5, 10.25, 1.0), steptime.Row("pytest", 5, 3.0, 0.5, 0.25)]


def test_written_rows_read_back(tmp_path):
    p = tmp_path / "steps.tsv"
    for r in _rows():
        steptime.append(r, p)
    assert p.read_text().splitlines()[0] == steptime.HEADER
    assert steptime.read(p) == _rows()
    text = steptime.render(steptime.read(p))
    assert "total" in text and "15.5" in text and "12.0" in text   # wall, cpu totals
    assert "failed: pytest" in text


@pytest.mark.parametrize("line", [
    "gds\t0\t1.0\t1.0",                 # a field missing
    "gds\t0\t1.0\t1.0\t0.1\textra",     # a field too many
    "gds 0 1.0 1.0 0.1",                # not tab-separated
    "gds\tok\t1.0\t1.0\t0.1",           # exit not an integer
    "gds\t0\tone\t1.0\t0.1",            # time not a number
    "gds\t0\tnan\t1.0\t0.1",            # time not finite
    "gds\t0\t-1.0\t1.0\t0.1",           # negative time
    "\t0\t1.0\t1.0\t0.1",               # no step name
    "",                                 # empty line
    "gds\t0\t1_000.000\t1.000\t0.100",  # a number the writer never writes
    "gds\t 0 \t1.000\t1.000\t0.100",    # padded exit
    "gds\t-3\t1.000\t1.000\t0.100",     # a negative exit (the wrapper writes 128 + N)
    "#x\t0\t1.000\t1.000\t0.100",       # a name the writer refuses
    "   \t0\t1.000\t1.000\t0.100",      # a blank name
    "gds\t0\t1.0\t1.000\t0.100",        # not the writer's 3 decimals
])
def test_garbled_row_is_refused(tmp_path, line):
    p = tmp_path / "steps.tsv"
    steptime.append(_rows()[0], p)
    with open(p, "a") as fh:
        fh.write(line + "\n")
    with pytest.raises(ValueError, match="garbled row"):
        steptime.read(p)
    env = dict(os.environ, ILTRI_STEPS=str(p))
    t = subprocess.run([str(TIMED), "--table"], env=env, capture_output=True, text=True)
    assert t.returncode == 1 and "not readable" in t.stderr, t.stdout + t.stderr


def test_table_without_header_is_refused(tmp_path):
    p = tmp_path / "steps.tsv"
    p.write_text(steptime.format_row(_rows()[0]) + "\n")
    with pytest.raises(ValueError, match="header"):
        steptime.read(p)
    with pytest.raises(FileNotFoundError):
        steptime.read(tmp_path / "none.tsv")


def test_unwritable_rows_are_refused():
    with pytest.raises(ValueError):
        steptime.format_row(steptime.Row("a\tb", 0, 1, 1, 1))
    with pytest.raises(ValueError):
        steptime.format_row(steptime.Row("a", 0, float("nan"), 1, 1))


@pytest.mark.parametrize("code", [0, 1, 5])
def test_wrapper_passes_the_exit_code_on_and_records_cpu(tmp_path, code):
    p = tmp_path / "steps.tsv"
    env = dict(os.environ, ILTRI_STEPS=str(p))
    busy = f"s = 0\nfor i in range(3_000_000):\n    s += i\nraise SystemExit({code})\n"
    r = subprocess.run([str(TIMED), "busy", "--", sys.executable, "-c", busy], env=env,
                       capture_output=True, text=True, timeout=120)
    assert r.returncode == code, r.stderr
    assert "[timed] busy: wall" in r.stderr
    (row,) = steptime.read(p)
    assert row.step == "busy" and row.exit == code
    assert row.cpu_s > 0.05 and row.wall_s >= row.user_s * 0.5, row   # the child's CPU is counted


def test_wrapper_records_a_command_that_does_not_exist(tmp_path):
    p = tmp_path / "steps.tsv"
    env = dict(os.environ, ILTRI_STEPS=str(p))
    r = subprocess.run([str(TIMED), "gone", "--", str(tmp_path / "no-such-tool")], env=env,
                       capture_output=True, text=True)
    assert r.returncode == 127
    assert steptime.read(p)[0].exit == 127


def test_require_fails_on_a_step_missing_or_failed(tmp_path):
    p = tmp_path / "steps.tsv"
    for r in _rows():
        steptime.append(r, p)
    env = dict(os.environ, ILTRI_STEPS=str(p))

    def table(*req):
        return subprocess.run([str(TIMED), "--table", "--require", *req], env=env,
                              capture_output=True, text=True).returncode
    assert table("gds") == 0
    assert table("gds", "pytest") == 1       # ran, exit 5
    assert table("gds", "lef") == 1          # did not run
    assert table() == 2                      # --require without a step: a usage error
    steptime.append(steptime.Row("gds", 1, 1.0, 1.0, 0.1), p)
    assert table("gds") == 1                 # its last run failed


def test_step_cut_short_is_recorded(tmp_path):
    """SIGTERM to the wrapper (a CI time-out) ends the step and writes its row."""
    p = tmp_path / "steps.tsv"
    env = dict(os.environ, ILTRI_STEPS=str(p))
    proc = subprocess.Popen([str(TIMED), "slow", "--", "sleep", "30"], env=env,
                            stderr=subprocess.PIPE, text=True)
    time.sleep(1.0)
    proc.terminate()
    assert proc.wait(timeout=20) == 128 + signal.SIGTERM
    (row,) = steptime.read(p)
    assert row.step == "slow" and row.exit == 128 + signal.SIGTERM and 0 < row.wall_s < 20
