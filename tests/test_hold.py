"""The hold check of the dynamic cells and their charge-sharing case (Iltri
specification, section 4.3; `dynamic` of the specification): the judges on
synthetic figures at and past each limit, the worst values in both orders,
the report read with its freshness, the time axis of the benches, a check
that cannot run, the build's report, and the landed iltri_slg_and2_x1 kept in
tests/cases/hold/ (built and extracted here with the project's own code) that
must fail."""
from __future__ import annotations

import copy
import json
import math
import os
import re
from pathlib import Path

import pytest

from iltri import extract as pex
from iltri import hold, slg
from iltri.cells import cell_module

CASES = Path(__file__).parent / "cases" / "hold"
AND2 = "iltri_slg_and2_x1"
P = hold.params()
VDD, FRAC = P["vdd"], P["level_frac"]
HI, LO = hold.limits(VDD, FRAC)        # a 1 above HI, a 0 below LO
EPS = 1e-4                              # volts past a limit


def _maj(c):
    return int(sum(c.values()) >= 2)


def _and(c):
    return c["A"] & c["B"]


GATES = {"and2": (["A", "B"], _and), "maj3": (["A", "B", "C"], _maj)}


def good_hold(inputs, fn):
    """Passing figures: every 1 between 0.95 and 1.0 VDD, every 0 between 0
    and 0.02 VDD."""
    out = []
    for c in slg.codes(inputs):
        for st in hold.STATES:
            for node in hold.NODES:
                w = hold.should(st, node, c, fn)
                lo, hi = (0.95 * VDD, 1.0 * VDD) if w else (0.0, 0.02 * VDD)
                out.append({"code": hold.code_key(c), "state": st, "node": node, "should": w,
                            "min": lo, "max": hi})
    return out


def good_share(inputs, fn):
    return [{"prev": hold.code_key(a), "next": hold.code_key(b), "order": ",".join(o),
             "low_node": hold.low_node(b, fn), "lowest_1": {"XT": 0.9 * VDD, "XF": 0.9 * VDD},
             "end_level": 0.01 * VDD} for a, b, o in hold.share_cases(inputs)]


THR = {"XT": 0.5 * VDD, "XF": 0.5 * VDD}


def _find(recs, code, state, node):
    (r,) = [r for r in recs if (r["code"], r["state"], r["node"]) == (code, state, node)]
    return r


# ---------------------------------------------------------------- the hold judge
@pytest.mark.parametrize("gate", sorted(GATES))
def test_good_figures_pass(gate):
    inputs, fn = GATES[gate]
    assert hold.judge_hold(good_hold(inputs, fn), inputs, fn, VDD, FRAC) == []
    assert hold.judge_share(good_share(inputs, fn), THR, inputs, fn, VDD, FRAC) == []


@pytest.mark.parametrize("gate", sorted(GATES))
@pytest.mark.parametrize("state", hold.STATES)
@pytest.mark.parametrize("past,fails", [(-EPS, True), (0.0, True), (EPS, False)])
def test_one_high_node_at_its_limit(gate, state, past, fails):
    """One code's node that should be 1, in one state, at (1 - level_frac)
    x VDD plus `past`: just below and at the limit fail, just above passes,
    while every other figure passes."""
    inputs, fn = GATES[gate]
    recs = good_hold(inputs, fn)
    code = slg.codes(inputs)[1]
    node = "XT" if hold.should(state, "XT", code, fn) == 1 else "XF"
    r = _find(recs, hold.code_key(code), state, node)
    r["min"] = HI + past
    got = hold.judge_hold(recs, inputs, fn, VDD, FRAC)
    if fails:
        assert len(got) == 1 and f"{hold.code_key(code)} {state} {node}: lowest level" in got[0]
    else:
        assert got == []


@pytest.mark.parametrize("gate", sorted(GATES))
@pytest.mark.parametrize("past,fails", [(EPS, True), (0.0, True), (-EPS, False)])
def test_one_low_node_at_its_limit(gate, past, fails):
    """One code's evaluated low node (the only state with a 0) at
    level_frac x VDD plus `past`: just above and at the limit fail, just
    below passes, while every other figure passes."""
    inputs, fn = GATES[gate]
    recs = good_hold(inputs, fn)
    code = slg.codes(inputs)[-1]
    node = hold.low_node(code, fn)
    r = _find(recs, hold.code_key(code), "evaluated_isolate", node)
    r["max"] = LO + past
    got = hold.judge_hold(recs, inputs, fn, VDD, FRAC)
    if fails:
        assert len(got) == 1 and "evaluated_isolate" in got[0] and "highest level" in got[0]
    else:
        assert got == []


@pytest.mark.parametrize("state", hold.STATES)
def test_missing_figure_fails(state):
    inputs, fn = GATES["and2"]
    recs = good_hold(inputs, fn)
    r = _find(recs, "A=1 B=0", state, "XT")
    recs.remove(r)
    got = hold.judge_hold(recs, inputs, fn, VDD, FRAC)
    assert got == [f"hold A=1 B=0 {state} XT: no figure"]


@pytest.mark.parametrize("key", ["min", "max"])
@pytest.mark.parametrize("bad", [math.nan, math.inf, None, "0.9"])
def test_figure_not_a_number_fails(key, bad):
    inputs, fn = GATES["and2"]
    recs = good_hold(inputs, fn)
    _find(recs, "A=0 B=1", "precharged_evaluate", "XF")[key] = bad
    got = hold.judge_hold(recs, inputs, fn, VDD, FRAC)
    assert len(got) == 1 and "not a number" in got[0]


def test_min_above_max_is_garbled():
    inputs, fn = GATES["and2"]
    recs = good_hold(inputs, fn)
    r = _find(recs, "A=0 B=0", "precharged_isolate", "XT")
    r["min"], r["max"] = r["max"], r["min"]
    got = hold.judge_hold(recs, inputs, fn, VDD, FRAC)
    assert len(got) == 1 and "above max" in got[0]


def test_duplicate_and_foreign_records_fail():
    inputs, fn = GATES["and2"]
    recs = good_hold(inputs, fn)
    recs.append(dict(recs[0]))
    assert any("two records" in p for p in hold.judge_hold(recs, inputs, fn, VDD, FRAC))
    recs = good_hold(inputs, fn) + [dict(good_hold(inputs, fn)[0], code="A=2 B=0")]
    assert any("not a code" in p for p in hold.judge_hold(recs, inputs, fn, VDD, FRAC))


def test_wrong_expected_level_fails():
    inputs, fn = GATES["and2"]
    recs = good_hold(inputs, fn)
    _find(recs, "A=1 B=1", "evaluated_isolate", "XT")["should"] = 1
    assert any("should 1, expected 0" in p for p in hold.judge_hold(recs, inputs, fn, VDD, FRAC))


# min and max: the judged figure is the lowest level of a 1 and the highest
# of a 0 over the window; a judge that took one for the other fails here.
@pytest.mark.parametrize("lo,hi,fails", [
    (0.70 * VDD, 1.00 * VDD, True),     # a 1 whose lowest level is out: fails though its highest is in
    (0.90 * VDD, 1.05 * VDD, False),
])
def test_high_node_judged_on_its_lowest_level(lo, hi, fails):
    inputs, fn = GATES["and2"]
    recs = good_hold(inputs, fn)
    r = _find(recs, "A=0 B=0", "precharged_isolate", "XF")
    r["min"], r["max"] = lo, hi
    assert bool(hold.judge_hold(recs, inputs, fn, VDD, FRAC)) is fails
    assert hold.judged(r, 1) == lo


@pytest.mark.parametrize("lo,hi,fails", [
    (0.00 * VDD, 0.30 * VDD, True),     # a 0 whose highest level is out: fails though its lowest is in
    (-0.25 * VDD, 0.10 * VDD, False),
])
def test_low_node_judged_on_its_highest_level(lo, hi, fails):
    inputs, fn = GATES["and2"]
    recs = good_hold(inputs, fn)
    r = _find(recs, "A=1 B=1", "evaluated_isolate", "XT")
    r["min"], r["max"] = lo, hi
    assert bool(hold.judge_hold(recs, inputs, fn, VDD, FRAC)) is fails
    assert hold.judged(r, 0) == hi


@pytest.mark.parametrize("order", [0, 1])
def test_worst_hold_over_codes_both_orders(order):
    """The worst over the codes is the least lowest level of a 1 and the
    greatest highest level of a 0, whichever record comes first."""
    a = {"code": "A=0 B=0", "state": "precharged_isolate", "node": "XT", "should": 1,
         "min": 0.90, "max": 1.00}
    b = {"code": "A=0 B=1", "state": "precharged_isolate", "node": "XT", "should": 1,
         "min": 0.95, "max": 1.10}
    recs = [a, b] if order == 0 else [b, a]
    assert hold.worst_hold(recs, "precharged_isolate", "XT", 1) is a
    c = {"code": "A=1 B=1", "state": "evaluated_isolate", "node": "XT", "should": 0,
         "min": -0.20, "max": 0.05}
    d = {"code": "A=1 B=0", "state": "evaluated_isolate", "node": "XT", "should": 0,
         "min": -0.10, "max": 0.02}
    recs = [c, d] if order == 0 else [d, c]
    assert hold.worst_hold(recs, "evaluated_isolate", "XT", 0) is c


# ---------------------------------------------------------------- charge sharing
@pytest.mark.parametrize("gate", sorted(GATES))
@pytest.mark.parametrize("node", hold.NODES)
@pytest.mark.parametrize("past,fails", [(-EPS, True), (0.0, True), (EPS, False)])
def test_lowest_one_against_the_threshold(gate, node, past, fails):
    """One case's lowest 1 of one node at the node's threshold plus `past`,
    every other case well above: just below and at it fail, just above
    passes."""
    inputs, fn = GATES[gate]
    cases = good_share(inputs, fn)
    cases[len(cases) // 3]["lowest_1"][node] = THR[node] + past
    got = hold.judge_share(cases, THR, inputs, fn, VDD, FRAC)
    if fails:
        assert len(got) == 1 and f"charge sharing {node}: lowest 1" in got[0]
    else:
        assert got == []


@pytest.mark.parametrize("node", hold.NODES)
def test_each_node_against_its_own_threshold(node):
    inputs, fn = GATES["and2"]
    cases = good_share(inputs, fn)
    for c in cases:
        c["lowest_1"] = {"XT": 0.6 * VDD, "XF": 0.6 * VDD}
    thr = dict(THR)
    thr[node] = 0.6 * VDD + EPS
    got = hold.judge_share(cases, thr, inputs, fn, VDD, FRAC)
    assert len(got) == 1 and f"charge sharing {node}:" in got[0]


@pytest.mark.parametrize("order", [0, 1])
def test_worst_share_both_orders(order):
    """The worst case of a node is the one with the least lowest 1,
    whichever comes first; a judge that took the greatest passes the low
    case and fails here."""
    inputs, fn = GATES["and2"]
    cases = good_share(inputs, fn)
    low = cases[3]
    high = cases[20]
    low["lowest_1"]["XF"] = 0.5 * VDD - EPS
    high["lowest_1"]["XF"] = 0.99 * VDD
    if order:
        cases.reverse()
    assert hold.worst_share(cases, "XF") is low
    got = hold.judge_share(cases, THR, inputs, fn, VDD, FRAC)
    assert len(got) == 1 and low["prev"] in got[0] and low["next"] in got[0]


def test_share_missing_case_nan_and_threshold_fail():
    inputs, fn = GATES["and2"]
    cases = good_share(inputs, fn)
    del cases[5]
    got = hold.judge_share(cases, THR, inputs, fn, VDD, FRAC)
    assert len(got) == 1 and "no figure" in got[0]
    cases = good_share(inputs, fn)
    cases[7]["lowest_1"]["XT"] = math.nan
    assert any("not a number" in p for p in hold.judge_share(cases, THR, inputs, fn, VDD, FRAC))
    for thr in ({"XT": math.nan, "XF": 0.5}, {"XF": 0.5}, {"XT": VDD, "XF": 0.5},
                {"XT": 0.0, "XF": 0.5}, None):
        got = hold.judge_share(good_share(inputs, fn), thr, inputs, fn, VDD, FRAC)
        assert any("threshold of XT" in p for p in got), thr


@pytest.mark.parametrize("past,fails", [(EPS, True), (0.0, True), (-EPS, False)])
def test_share_case_must_evaluate(past, fails):
    """A case whose evaluating node is not below level_frac x VDD at the end
    of evaluate fails (just above and at the limit), just below passes."""
    inputs, fn = GATES["maj3"]
    cases = good_share(inputs, fn)
    cases[11]["end_level"] = LO + past
    got = hold.judge_share(cases, THR, inputs, fn, VDD, FRAC)
    assert bool(got) is fails
    if fails:
        assert len(got) == 1 and "did not evaluate" in got[0]


# ---------------------------------------------------------------- the benches
def test_hold_deck_windows_and_time_step(tmp_path):
    """Each state's window lasts dynamic.isolate_hold_us; the .tran line
    gives its TMAX; each window measures MIN and MAX of both nodes."""
    m = cell_module(AND2)
    ports = [n for n, _ in m.PORTS]
    deck, meas, names = hold.hold_deck(AND2, {"A": 1, "B": 0}, tmp_path / "n.spice",
                                       m.INPUTS, ports, m.FUNCTION_OF)
    tran = [ln for ln in deck.splitlines() if ln.startswith(".tran")]
    assert len(tran) == 1 and len(tran[0].split()) == 5 and tran[0].split()[4] == f"{hold.HOLD_TMAX_US}u"
    for st in hold.STATES:
        for node in hold.NODES:
            for f in ("min", "max"):
                ln = next(x for x in deck.splitlines() if x.startswith(f".meas tran {names[(st, node, f)]} "))
                assert f" {f.upper()} v({node}) " in ln
                t0, t1 = (float(x) for x in re.search(r"from=(\S+) to=(\S+)", ln).groups())
                assert t1 - t0 == pytest.approx(P["hold_us"] * 1e-6, rel=1e-9)
    assert len(meas) == len(hold.STATES) * len(hold.NODES) * 2
    # every PWL's time points increase
    for ln in deck.splitlines():
        if " PWL(" in ln:
            vals = ln.split("PWL(")[1].rstrip(")").split()
            ts = [float(t) for t in vals[0::2]]
            assert all(b > a for a, b in zip(ts, ts[1:])), ln[:60]


def test_share_deck_covers_every_case(tmp_path):
    m = cell_module(AND2)
    ports = [n for n, _ in m.PORTS]
    n_orders = math.factorial(len(m.INPUTS))
    for prev in slg.codes(m.INPUTS):
        deck, meas, cases = hold.share_deck(AND2, prev, tmp_path / "n.spice", m.INPUTS, ports,
                                            m.FUNCTION_OF)
        assert len(cases) == len(slg.codes(m.INPUTS)) * n_orders
        assert len(meas) == 3 * len(cases)
        for c in cases:
            for node, name in c["lo"].items():
                assert re.search(rf"^\.meas tran {name} MIN v\({node}\) ", deck, re.M)
        assert re.search(rf"^\.tran \S+ \S+ 0 {hold.SHARE_TMAX_NS}n$", deck, re.M)


def test_dynamic_cells_are_the_cells_with_a_function():
    cells = hold.dynamic_cells()
    assert AND2 in cells
    assert all(hasattr(cell_module(c), "FUNCTION_OF") for c in cells)
    assert "iltri_inv_x1" not in cells and "iltri_tap" not in cells


def test_check_that_cannot_run_fails(tmp_path):
    rec = hold.check_cell(AND2, netlist=tmp_path / "none.spice", run_root=tmp_path / "run")
    assert rec["ok"] is False and any("not found" in p for p in rec["problems"])
    garbled = tmp_path / "garbled.spice"
    garbled.write_text("* not a netlist of the cell\n")
    rec = hold.check_cell(AND2, netlist=garbled, run_root=tmp_path / "run2", jobs=2)
    assert rec["ok"] is False and rec["problems"]


@pytest.mark.parametrize("times,warns", [("0 0 1n 1 2n 0.5", False), ("0 0 1n 1 1n 0.5", True)])
def test_ngspice_warning_fails(tmp_path, times, warns):
    """A run whose output holds a warning (here a PWL source whose time
    points do not increase) fails; the same deck with increasing points
    runs."""
    deck = (f"* PWL time points\nV1 a 0 PWL({times})\nR1 a 0 1k\n"
            ".tran 0.01n 3n 0 0.05n\n.meas tran vmax MAX v(a)\n.end\n")
    if warns:
        with pytest.raises(hold.SimError, match="warned"):
            hold._run(deck, tmp_path / "w", ["vmax"], "pwl")
    else:
        assert hold._run(deck, tmp_path / "w", ["vmax"], "pwl")["vmax"] == pytest.approx(1.0)


@pytest.mark.parametrize("level,crosses", [(0.5, True), (1.5, False)])
def test_optional_measure(tmp_path, level, crosses):
    """An optional measurement (the time the evaluated low node rises past
    its limit) comes back when it happens and is left out, without failing
    the run, when ngspice reports it failed; a required one that fails
    fails the run."""
    deck = ("* optional measure\nV1 a 0 PWL(0 0 1n 1 2n 1)\nR1 a 0 1k\n"
            ".tran 0.01n 3n 0 0.05n\n.meas tran vmax MAX v(a)\n"
            f".meas tran tx WHEN v(a)={level} RISE=1\n.end\n")
    vals = hold._run(deck, tmp_path / "o", ["vmax"], "opt", optional=["tx"])
    assert ("tx" in vals) is crosses
    if crosses:
        assert vals["tx"] == pytest.approx(0.5e-9, rel=1e-3)
    else:
        with pytest.raises(hold.SimError):
            hold._run(deck, tmp_path / "r", ["vmax", "tx"], "req")


# ---------------------------------------------------------------- the report
def _synthetic_recs():
    out = []
    for c in hold.dynamic_cells():
        m = cell_module(c)
        out.append({"cell": c, "ok": True, "hold": good_hold(m.INPUTS, m.FUNCTION_OF),
                    "share": good_share(m.INPUTS, m.FUNCTION_OF), "threshold": dict(THR),
                    "problems": [], "wall_s": 0.0, "ngspice_cpu_s": 0.0})
    return out


@pytest.fixture
def report(tmp_path):
    src = tmp_path / "source.py"
    src.write_text("x = 1\n")
    t = 1_700_000_000 * 10**9
    os.utime(src, ns=(t, t))
    path = tmp_path / "hold.json"
    hold.write_report(_synthetic_recs(), path, tmp_path / "hold.txt")
    return path, [src]


def test_report_good(report):
    path, srcs = report
    assert hold.check_report(path=path, sources=srcs) == []


def test_report_missing_fails(report, tmp_path):
    _, srcs = report
    got = hold.check_report(path=tmp_path / "none.json", sources=srcs)
    assert any("missing" in p for p in got)


@pytest.mark.parametrize("how", ["truncated", "empty", "not_json", "no_cells"])
def test_report_garbled_fails(report, how):
    path, srcs = report
    text = path.read_text()
    path.write_text({"truncated": text[: len(text) // 2], "empty": "",
                     "not_json": "hold: PASS\n", "no_cells": json.dumps({"params": {}})}[how])
    got = hold.check_report(path=path, sources=srcs)
    assert any("does not read" in p for p in got)


def test_report_short_of_a_cell_fails(report):
    path, srcs = report
    data = json.loads(path.read_text())
    gone = sorted(data["cells"])[0]
    del data["cells"][gone]
    path.write_text(json.dumps(data))
    assert f"{gone}: no verdict in the report" in hold.check_report(path=path, sources=srcs)


def test_report_older_than_a_source_fails(report):
    path, srcs = report
    t = path.stat().st_mtime_ns + 10**9
    os.utime(srcs[0], ns=(t, t))
    got = hold.check_report(path=path, sources=srcs)
    assert any("older than" in p for p in got)


def test_report_missing_source_fails(report, tmp_path):
    path, srcs = report
    got = hold.check_report(path=path, sources=srcs + [tmp_path / "gone.stick"])
    assert any("missing" in p for p in got)


def test_report_figures_judged_again(report):
    """A figure past its limit fails the read report even when the
    recorded verdict says PASS; a recorded FAIL fails too."""
    path, srcs = report
    data = json.loads(path.read_text())
    cell = sorted(data["cells"])[0]
    data2 = copy.deepcopy(data)
    r = next(x for x in data2["cells"][cell]["hold"] if x["should"] == 0)
    r["max"] = LO + EPS
    path.write_text(json.dumps(data2))
    got = hold.check_report(path=path, sources=srcs)
    assert any("recorded PASS but its figures fail" in p for p in got)
    data["cells"][cell]["ok"] = False
    path.write_text(json.dumps(data))
    assert any("recorded verdict FAIL" in p for p in hold.check_report(path=path, sources=srcs))


def test_report_made_with_other_values_fails(report):
    path, srcs = report
    data = json.loads(path.read_text())
    data["params"]["level_frac"] = 0.3
    path.write_text(json.dumps(data))
    assert any("level_frac" in p for p in hold.check_report(path=path, sources=srcs))


def test_report_sources():
    srcs = {p.name for p in hold.report_sources()}
    assert {"hold.py", "slg.py", "ngspice.py", "extract.py", "cells.py", "iltri-spec.yaml"} <= srcs
    for c in hold.dynamic_cells():
        assert pex.pex_path(c, P["rc"]).name in srcs
        assert f"{c}.stick" in srcs and f"{c}.py" in srcs


def test_build_report():
    """The build's report (`python3 -m iltri.hold`): fresh, every dynamic
    cell present, every figure judged again here, every cell passing."""
    problems = hold.check_report()
    assert problems == [], "\n".join(problems[:30])


# ---------------------------------------------------------------- the landed cell
def test_landed_cell_fails(tmp_path):
    """The landed iltri_slg_and2_x1 (tests/cases/hold/, its layout without a
    keeper on the low node) built and extracted here at the corner's RC
    corner with the project's own layout and extraction code: every run
    completes, and the hold check fails on the evaluated low node."""
    from iltri import layout
    for f in ("stick", "py", "cdl"):
        head = (CASES / f"landed_{AND2}.{f}").read_text().splitlines()[0]
        assert "Landed cell kept as a case that must fail" in head
    # the landed sources have the cell's ports
    import importlib.util
    spec = importlib.util.spec_from_file_location("landed_and2", CASES / f"landed_{AND2}.py")
    landed = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(landed)
    assert landed.PORTS == cell_module(AND2).PORTS
    compiled = layout.compile_cell(AND2, CASES / f"landed_{AND2}.stick")
    ly = layout.new_layout()
    compiled.insert(ly)
    gds = tmp_path / f"{AND2}.gds"
    ly.write(str(gds))
    net = tmp_path / f"{AND2}.landed.pex.spice"
    pex.extract(AND2, P["rc"], gds=gds, out=net)
    n_landed = sum(1 for ln in (CASES / f"landed_{AND2}.cdl").read_text().splitlines()
                   if re.match(r"^M\S*\s", ln))
    assert pex.count_devices(net.read_text()) == n_landed
    rec = hold.check_cell(AND2, netlist=net, run_root=tmp_path / "run", jobs=2)
    m = cell_module(AND2)
    assert len(rec["hold"]) == len(slg.codes(m.INPUTS)) * len(hold.STATES) * len(hold.NODES)
    assert len(rec["share"]) == len(hold.share_cases(m.INPUTS))
    assert not any(p.startswith(("HoldError", "SimError", "ExtractError")) for p in rec["problems"])
    assert rec["ok"] is False
    low_misses = [r for r in rec["hold"] if r["state"] == "evaluated_isolate" and r["should"] == 0
                  and not r["max"] < LO]
    assert low_misses, rec["problems"]
    assert any("evaluated_isolate" in p and "highest level" in p for p in rec["problems"])
