"""The listed-miss rule of tests/conftest.py (Iltri specification, section 9):
a test listed under known_misses in unmet.yaml that fails, and reports a
figure within its recorded figure (plus the stated margin), is shown as a
listed miss and does not fail the run; one that passes fails the run; one
that fails past its recorded figure, or without reporting a figure, fails the
run; an unlisted failure fails it; a garbled list stops the run. Each rule
holds with the tests run in one process and with pytest-xdist workers."""
from __future__ import annotations

import math
import shutil
import subprocess
import sys
from pathlib import Path

import pytest
import yaml

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tests"))

import conftest  # noqa: E402  (the rules under test: judge_miss, MISS_FIGURE)

FAILS = "tests/test_demo.py::test_fails"
PASSES = "tests/test_demo.py::test_passes"
RECORDED = 7.0
MODES = ["serial", "xdist"]


def _demo(figure) -> str:
    """The demo tests: test_fails reports `figure` (None: no figure) and fails."""
    value = f"float('{figure}')" if isinstance(figure, float) and not math.isfinite(figure) \
        else repr(figure)
    report = "" if figure is None else \
        f"    request.node.user_properties.append(({conftest.MISS_FIGURE!r}, {value}))\n"
    return ("def test_fails(request):\n" + report + "    assert False\n\n\n"
            "def test_passes(record_property):\n"
            f"    record_property({conftest.MISS_FIGURE!r}, 1.0)\n"
            "    assert True\n")


def _miss(test: str = FAILS, figure=RECORDED) -> dict:
    return {"test": test, "reason": "demo", "figure": figure, "unit": "% off"}


def _run(tmp_path: Path, misses, figure=RECORDED, mode="serial", demo: str | None = None,
         args: list | None = None) -> subprocess.CompletedProcess:
    proj = tmp_path / "proj"
    shutil.copytree(ROOT / "iltri", proj / "iltri", ignore=shutil.ignore_patterns("__pycache__"))
    shutil.copytree(ROOT / "spec", proj / "spec")
    (proj / "tests" / "cases").mkdir(parents=True)
    shutil.copy(ROOT / "tests" / "conftest.py", proj / "tests" / "conftest.py")
    shutil.copy(ROOT / "tests" / "cases" / "faults.yaml", proj / "tests" / "cases" / "faults.yaml")
    (proj / "tests" / "test_demo.py").write_text(demo or _demo(figure))
    (proj / "unmet.yaml").write_text(yaml.safe_dump({"rows": [], "known_misses": misses}))
    par = ["-n", "2"] if mode == "xdist" else ["-p", "no:xdist"]
    return subprocess.run([sys.executable, "-m", "pytest", "-q", "-p", "no:cacheprovider", *par,
                           *(args or [FAILS, PASSES])], cwd=proj, capture_output=True, text=True,
                          timeout=300)


@pytest.mark.parametrize("mode", MODES)
def test_listed_failure_is_a_miss_not_a_failure(tmp_path, mode):
    p = _run(tmp_path, [_miss()], mode=mode)
    assert p.returncode == 0, p.stdout + p.stderr
    assert "1 passed, 1 listed miss" in p.stdout
    # the summary lists the miss, also when a worker ran it
    assert "listed misses (unmet.yaml): 1" in p.stdout, p.stdout
    assert f"{FAILS}: 7 % off (recorded 7): demo" in p.stdout, p.stdout


@pytest.mark.parametrize("mode", MODES)
def test_listed_test_that_passes_fails_the_run(tmp_path, mode):
    p = _run(tmp_path, [_miss(), _miss(PASSES)], mode=mode)
    assert p.returncode == 1, p.stdout
    assert "known miss but passed" in p.stdout


SKIPS = "tests/test_demo.py::test_skips"
SKIP_DEMO = "\n\nimport pytest\n\n\n@pytest.mark.skip(reason='demo')\ndef test_skips():\n    pass\n"


@pytest.mark.parametrize("mode", MODES)
def test_listed_test_that_is_skipped_fails_the_run(tmp_path, mode):
    p = _run(tmp_path, [_miss(SKIPS)], mode=mode, demo=_demo(RECORDED) + SKIP_DEMO,
             args=[SKIPS, PASSES])
    assert p.returncode == 1, p.stdout + p.stderr
    assert "but was skipped" in p.stdout, p.stdout


@pytest.mark.parametrize("mode", MODES)
def test_listed_test_not_collected_fails_the_run(tmp_path, mode):
    """A listed test that its whole file, collected, no longer holds (renamed
    or removed) stops the run; asked for by node id, the other tests run."""
    gone = "tests/test_demo.py::test_renamed"
    p = _run(tmp_path / "whole", [_miss(gone)], mode=mode, args=["tests/test_demo.py"])
    assert p.returncode not in (0, 1), p.stdout + p.stderr
    assert "not collected" in p.stdout + p.stderr
    p = _run(tmp_path / "by_id", [_miss(gone), _miss()], mode=mode)
    assert p.returncode == 0, p.stdout + p.stderr


@pytest.mark.parametrize("mode", MODES)
def test_unlisted_failure_fails_the_run(tmp_path, mode):
    p = _run(tmp_path, [], mode=mode)
    assert p.returncode == 1 and "1 failed, 1 passed" in p.stdout, p.stdout


# --- the measured figure ------------------------------------------------------
PAST = math.nextafter(RECORDED, math.inf)     # the next number above the recorded figure


@pytest.mark.parametrize("mode", MODES)
@pytest.mark.parametrize("figure", [0.0, RECORDED])
def test_failure_within_its_figure_is_a_miss(tmp_path, mode, figure):
    """Reported below or exactly at the recorded figure."""
    p = _run(tmp_path, [_miss()], figure=figure, mode=mode)
    assert p.returncode == 0, p.stdout + p.stderr
    assert "1 passed, 1 listed miss" in p.stdout


@pytest.mark.parametrize("mode", MODES)
@pytest.mark.parametrize("figure", [PAST, RECORDED * 1.25, 1e9])
def test_failure_past_its_figure_fails_the_run(tmp_path, mode, figure):
    p = _run(tmp_path, [_miss()], figure=figure, mode=mode)
    assert p.returncode == 1, p.stdout + p.stderr
    assert "1 failed, 1 passed" in p.stdout and "listed miss got worse" in p.stdout, p.stdout
    assert "listed misses (unmet.yaml)" not in p.stdout


@pytest.mark.parametrize("mode", MODES)
def test_failure_without_a_figure_fails_the_run(tmp_path, mode):
    p = _run(tmp_path, [_miss()], figure=None, mode=mode)
    assert p.returncode == 1, p.stdout + p.stderr
    assert "1 failed, 1 passed" in p.stdout and "reported no figure" in p.stdout, p.stdout


@pytest.mark.parametrize("figure", [math.nan, math.inf, "7", True])
def test_failure_with_a_figure_that_is_no_number_fails_the_run(tmp_path, figure):
    p = _run(tmp_path, [_miss()], figure=figure)
    assert p.returncode == 1, p.stdout + p.stderr
    assert "not a finite number" in p.stdout, p.stdout


@pytest.mark.parametrize("order", [0, 1])
def test_judge_at_the_figure(order):
    """At the recorded figure a miss; just past it a failure; of several
    figures the largest counts, whichever order they come in."""
    e = {"figure": RECORDED, "unit": "% off"}
    assert conftest.judge_miss(e, [RECORDED]) is None
    assert conftest.judge_miss(e, [PAST]) is not None
    two = [RECORDED - 1, PAST]
    if order:
        two.reverse()
    assert conftest.judge_miss(e, two) is not None
    assert conftest.judge_miss(e, [RECORDED - 1, RECORDED][::(-1 if order else 1)]) is None
    assert conftest.judge_miss(e, []) is not None
    neg = {"figure": -10.0, "unit": "dB"}
    assert conftest.judge_miss(neg, [-10.0]) is None
    assert conftest.judge_miss(neg, [math.nextafter(-10.0, 0.0)]) is not None


@pytest.mark.parametrize("bad", [[{"reason": "no test named", "figure": 1, "unit": "%"}],
                                 [{"test": "x", "figure": 1, "unit": "%"}],
                                 [{"test": FAILS, "reason": "no figure", "unit": "%"}],
                                 [{"test": FAILS, "reason": "no unit", "figure": 1}],
                                 [{"test": FAILS, "reason": "figure not a number",
                                   "figure": "7.5 %", "unit": "%"}],
                                 [_miss(), _miss()]])
def test_garbled_list_stops_the_run(tmp_path, bad):
    p = _run(tmp_path, bad)
    assert p.returncode not in (0, 1), p.stdout + p.stderr
