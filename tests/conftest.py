"""Test-session rules of the project.

Known misses: a test listed under `known_misses` in unmet.yaml runs as usual;
when it fails, its failure is reported as a listed miss (printed, and on the
unmet list) and does not fail CI; when it passes, it fails, so that the list
is corrected. Nothing else is allowed to not pass."""
from __future__ import annotations

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from iltri.unmet import known_misses  # noqa: E402

_MISSES = known_misses()
_seen: list[str] = []


@pytest.hookimpl(hookwrapper=True)
def pytest_runtest_makereport(item, call):
    outcome = yield
    rep = outcome.get_result()
    if rep.when != "call" or item.nodeid not in _MISSES:
        return
    if rep.failed:
        _seen.append(f"{item.nodeid}: {_MISSES[item.nodeid]}")
        rep.outcome = "passed"          # does not fail CI ...
        rep.listed_miss = True          # ... but is counted and shown as a miss
        rep.longrepr = None
        rep.sections.append(("listed miss", _MISSES[item.nodeid]))
    else:
        rep.outcome = "failed"
        rep.longrepr = (f"{item.nodeid} is listed in unmet.yaml as a known miss "
                        "but passed: remove it from the list")


def pytest_report_teststatus(report, config):
    if getattr(report, "listed_miss", False) and report.when == "call":
        return "listed miss", "m", "LISTED MISS"
    return None


def pytest_terminal_summary(terminalreporter):
    if _seen:
        terminalreporter.write_sep("=", f"listed misses (unmet.yaml): {len(_seen)}")
        for s in _seen:
            terminalreporter.write_line(s)
