"""Test-session rules of the project.

Known misses: a test listed under `known_misses` in unmet.yaml runs as usual;
when it fails, its failure is reported as a listed miss (printed, and on the
unmet list) and does not fail CI; when it passes, it fails, so that the list
is corrected. Nothing else is allowed to not pass.

Measured figure of a listed miss. Each known miss in unmet.yaml carries the
figure measured when it was listed (`figure`, a number; larger is worse) and
its `unit` (e.g. `figure: 7.5`, `unit: "% off"`). A listed test reports the
figure it measures, under the name MISS_FIGURE ("miss_figure"), BEFORE it
fails, in either of these ways (both fill the test item's user_properties):

    def test_x(request):
        worst = ...                      # e.g. the worst relative error, in %
        request.node.user_properties.append(("miss_figure", worst))
        assert worst <= limit

    def test_y(record_property):
        record_property("miss_figure", worst)
        ...

When a listed test fails:
- it reported a figure no larger than its recorded figure: a listed miss;
- it reported a larger figure (the miss got worse): the test FAILS;
- it reported no figure, or a figure that is not a finite number: the test
  FAILS. When it reported several, the largest counts.
A failure in setup or teardown is never a listed miss; a listed test that is
skipped in any phase FAILS, and so does a run that collects a listed test's
file without collecting the test itself (a renamed test leaves no stale row).

Under pytest-xdist the rewriting happens on the worker that ran the test; the
outcome, the `listed_miss` flag and the figures travel to the controller in
the test report (its attributes and user_properties), and the summary of the
listed misses is written from the reports the controller received.

Spreading the tests (`make test`: pytest-xdist with --dist loadgroup). Each
test goes to whichever worker is free, except the tests that use one of the
SHARED fixtures below: one run of a kit tool or simulator that a whole set of
tests reads, which a worker would otherwise repeat for itself. Those tests
carry the mark xdist_group(<fixture>), so each such run is made once, on one
worker. (The clean cells' LVS and DRC, the block's sign-off and the
independent re-simulation are run by the build and read from its files; they
need no group.) The
group suffix pytest-xdist adds to a grouped test's node id ("@<group>") is
removed before a node id is looked up in the known misses."""
from __future__ import annotations

import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from iltri.unmet import known_misses  # noqa: E402

MISS_FIGURE = "miss_figure"

# Module-scoped fixtures that make one expensive run shared by many tests
# (fixture -> what it runs). See "Spreading the tests" above.
SHARED = {
    "fault_run": "the kit's DRC over the damaged copies of every cell (tests/test_drc.py)",
    "clean_run": "the kit's DRC over the clean pattern pair (tests/test_drc.py)",
}


def _group(item) -> str | None:
    used = sorted(f for f in getattr(item, "fixturenames", ()) if f in SHARED)
    return "+".join(used) if used else None


@pytest.hookimpl(tryfirst=True)
def pytest_collection_modifyitems(config, items):
    """Mark the tests that share one SHARED run with xdist_group (before
    pytest-xdist reads the marks)."""
    for item in items:
        g = _group(item)
        if g is not None:
            item.add_marker(pytest.mark.xdist_group(name=g))


def _whole_files(config, got: set) -> set:
    """The collected test files that the run asked for whole (a file or a
    folder named without '::', no -k or -m selection)."""
    if config.option.keyword or config.option.markexpr:
        return set()
    root = Path(str(config.rootpath)).resolve()
    asked = [Path(a).resolve() for a in config.args if "::" not in a]
    files = {n.split("::")[0] for n in got}
    return {f for f in files
            if any((root / f).resolve() == a or a in (root / f).resolve().parents for a in asked)}


@pytest.hookimpl(trylast=True)
def pytest_collection_finish(session):
    """A listed test whose file was collected whole must itself be collected."""
    got = {base_nodeid(i) for i in session.items}
    files = _whole_files(session.config, got)
    lost = sorted(t for t in _MISSES if t.split("::")[0] in files and t not in got)
    if lost:
        raise pytest.UsageError("unmet.yaml lists known misses that are not collected "
                                f"(renamed or removed?): {lost}")


def base_nodeid(item) -> str:
    """The node id without pytest-xdist's "@<group>" suffix."""
    nid = item.nodeid
    mark = item.get_closest_marker("xdist_group")
    if mark is not None:
        name = mark.kwargs.get("name", mark.args[0] if mark.args else "")
        if nid.endswith(f"@{name}"):
            nid = nid[: -len(name) - 1]
    return nid

_MISSES = known_misses()


def _figures(props) -> list:
    return [v for k, v in props if k == MISS_FIGURE]


def judge_miss(entry: dict, reported: list) -> str | None:
    """None when a failed listed test is a listed miss; otherwise why it fails."""
    if not reported:
        return (f"listed miss reported no figure (it must report "
                f"user_properties ('{MISS_FIGURE}', x) before failing; recorded "
                f"{entry['figure']:g} {entry['unit']})")
    bad = [v for v in reported if isinstance(v, bool) or not isinstance(v, (int, float))
           or not math.isfinite(v)]
    if bad:
        return f"listed miss reported a figure that is not a finite number: {bad!r}"
    worst = max(reported)
    if worst > entry["figure"]:
        return (f"listed miss got worse: figure {worst:g} {entry['unit']}, past the "
                f"recorded {entry['figure']:g} {entry['unit']}")
    return None


@pytest.hookimpl(hookwrapper=True)
def pytest_runtest_makereport(item, call):
    outcome = yield
    rep = outcome.get_result()
    nid = base_nodeid(item)
    if nid not in _MISSES:
        return
    if rep.skipped:                     # a listed test must run: a skip is a failure
        rep.outcome = "failed"
        rep.longrepr = f"{nid} is listed in unmet.yaml as a known miss but was skipped"
        return
    if rep.when != "call":
        return
    entry = _MISSES[nid]
    if rep.failed:
        reported = _figures(item.user_properties)
        why = judge_miss(entry, reported)
        if why is not None:              # stays a failure, with the reason first
            rep.longrepr = f"{nid}: {why}\n\n{rep.longrepr}"
            return
        worst = max(reported)
        rep.outcome = "passed"          # does not fail CI ...
        rep.listed_miss = True          # ... but is counted and shown as a miss
        rep.miss_line = (f"{nid}: {worst:g} {entry['unit']} (recorded "
                         f"{entry['figure']:g}): {entry['reason']}")
        rep.longrepr = None
        rep.sections.append(("listed miss", entry["reason"]))
    else:
        rep.outcome = "failed"
        rep.longrepr = (f"{nid} is listed in unmet.yaml as a known miss "
                        "but passed: remove it from the list")


def pytest_report_teststatus(report, config):
    if getattr(report, "listed_miss", False) and report.when == "call":
        return "listed miss", "m", "LISTED MISS"
    return None


def pytest_terminal_summary(terminalreporter):
    seen = [r for r in terminalreporter.stats.get("listed miss", [])
            if getattr(r, "listed_miss", False)]
    if seen:
        terminalreporter.write_sep("=", f"listed misses (unmet.yaml): {len(seen)}")
        for r in sorted(seen, key=lambda r: r.nodeid):
            terminalreporter.write_line(getattr(r, "miss_line", r.nodeid))
