"""The listed-miss rule of tests/conftest.py (Iltri specification, section 9):
a test listed under known_misses in unmet.yaml that fails is shown as a
listed miss and does not fail the run; one that passes fails the run; an
unlisted failure fails it; a garbled list stops the run."""
from __future__ import annotations

import shutil
import subprocess
import sys
from pathlib import Path

import pytest
import yaml

ROOT = Path(__file__).resolve().parent.parent
DEMO = "def test_fails():\n    assert False\n\n\ndef test_passes():\n    assert True\n"


def _run(tmp_path: Path, misses) -> subprocess.CompletedProcess:
    proj = tmp_path / "proj"
    shutil.copytree(ROOT / "iltri", proj / "iltri", ignore=shutil.ignore_patterns("__pycache__"))
    shutil.copytree(ROOT / "spec", proj / "spec")
    (proj / "tests" / "cases").mkdir(parents=True)
    shutil.copy(ROOT / "tests" / "conftest.py", proj / "tests" / "conftest.py")
    shutil.copy(ROOT / "tests" / "cases" / "faults.yaml", proj / "tests" / "cases" / "faults.yaml")
    (proj / "tests" / "test_demo.py").write_text(DEMO)
    (proj / "unmet.yaml").write_text(yaml.safe_dump({"rows": [], "known_misses": misses}))
    return subprocess.run([sys.executable, "-m", "pytest", "-q", "-p", "no:cacheprovider",
                           "tests/test_demo.py::test_fails", "tests/test_demo.py::test_passes"],
                          cwd=proj, capture_output=True, text=True)


def test_listed_failure_is_a_miss_not_a_failure(tmp_path):
    p = _run(tmp_path, [{"test": "tests/test_demo.py::test_fails", "reason": "demo"}])
    assert p.returncode == 0, p.stdout
    assert "1 passed, 1 listed miss" in p.stdout


def test_listed_test_that_passes_fails_the_run(tmp_path):
    p = _run(tmp_path, [{"test": "tests/test_demo.py::test_fails", "reason": "demo"},
                        {"test": "tests/test_demo.py::test_passes", "reason": "demo"}])
    assert p.returncode == 1, p.stdout
    assert "known miss but passed" in p.stdout


def test_unlisted_failure_fails_the_run(tmp_path):
    p = _run(tmp_path, [])
    assert p.returncode == 1 and "1 failed, 1 passed" in p.stdout, p.stdout


@pytest.mark.parametrize("bad", [[{"reason": "no test named"}], [{"test": "x"}]])
def test_garbled_list_stops_the_run(tmp_path, bad):
    p = _run(tmp_path, bad)
    assert p.returncode not in (0, 1), p.stdout + p.stderr
