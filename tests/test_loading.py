"""The loading check (iltri/loading.py; Iltri specification, section 7; the
thesis's Table 4.3): the report with its freshness, the slowest code picked
in either order, the figures ordered by the load on the dynamic nodes, and
the figures with the detector attached against the SLG gates' Liberty
(made with the detector's load on XT/XF)."""
from __future__ import annotations

import copy
import json
import os

import pytest

from iltri import char, liberty, loading, slg
from iltri.cells import cell_module
from iltri.ngspice import SimError

SLG = slg.gates()
CORNERS = loading.corners()


@pytest.mark.parametrize("order", [((("11", 0.2)), ("00", 0.3)), (("00", 0.3), ("11", 0.2))])
def test_slowest_is_the_largest_in_either_order(order):
    assert loading.slowest(dict(order)) == ("00", 0.3)


def test_slowest_of_nothing_fails():
    with pytest.raises(SimError):
        loading.slowest({})


def test_unknown_variant_is_refused():
    with pytest.raises(SimError):
        loading.deck(SLG[0], "typ", "nokit", {}, 0.1, 0.01, {})


def test_report_is_fresh_whole_and_ordered_by_load():
    data = loading.report()
    for c in SLG:
        for cn in CORNERS:
            v = data["cells"][c][cn]["variants"]
            assert set(v) == set(loading.VARIANTS)
            assert set(v["without"]) == {"EV -> XT fall", "EV -> XF fall", "PC -> XT rise", "PC -> XF rise"}
            for arc in v["without"]:
                w0, w1, w5 = v["without"][arc][1], v["with"][arc][1], v["five"][arc][1]
                assert 0 < w0 < w1 < w5, (c, cn, arc, w0, w1, w5)


def test_report_missing_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(loading, "report_path", lambda: tmp_path / "loading.json")
    with pytest.raises(Exception, match="missing"):
        loading.report()


def test_report_garbled_fails(tmp_path, monkeypatch):
    p = tmp_path / "loading.json"
    p.write_text("{ not json")
    monkeypatch.setattr(loading, "report_path", lambda: p)
    monkeypatch.setattr(loading, "report_sources", lambda: [loading.__file__])
    os.utime(p, None)
    with pytest.raises(SimError, match="unreadable"):
        loading.report()


def test_report_short_of_a_corner_fails(tmp_path, monkeypatch):
    data = json.loads(loading.report_path().read_text())
    data["cells"][SLG[-1]].pop(CORNERS[-1])
    p = tmp_path / "loading.json"
    p.write_text(json.dumps(data))
    monkeypatch.setattr(loading, "report_path", lambda: p)
    monkeypatch.setattr(loading, "report_sources", lambda: [loading.__file__])
    with pytest.raises(SimError, match="no figures"):
        loading.report()


def test_report_older_than_a_source_fails(tmp_path, monkeypatch):
    p = tmp_path / "loading.json"
    p.write_text(loading.report_path().read_text())
    src = tmp_path / "source.py"
    src.write_text("# newer than the report\n")
    os.utime(p, ns=(1_000_000_000, 1_000_000_000))
    monkeypatch.setattr(loading, "report_path", lambda: p)
    monkeypatch.setattr(loading, "report_sources", lambda: [src])
    with pytest.raises(Exception, match="older than"):
        loading.report()


# --- Against the Liberty ---------------------------------------------------------------

# This bench drives PC and EV with ideal ramps, the characteriser with a
# driver gate's edge of the same 20-80 % transition; 20 % still finds a
# factor of 2 and the other edge of the node.
LOADING_VS_LIBERTY_REL = 0.20


def _liberty_ns(cell: str, lib, arc: str, code: str, f: dict) -> float:
    m = cell_module(cell)
    trig, _, node, edge = arc.split()
    c = dict(zip(m.INPUTS, (int(b) for b in code)))
    lv = slg.levels(c)
    for a in m.ARCS:
        if a["pin"] == trig and any(o == (node, edge) for o in a["outputs"]) and all(
                a["setup"][-1][p] == v for p, v in lv.items()):
            when = char.arc_when(cell, a)
            break
    else:
        raise AssertionError(f"{cell}: no {arc} arc of code {code}")
    tg = liberty.timing_groups(liberty.cell(lib, cell), node, trig, when)
    assert len(tg) == 1, (node, trig, when)
    return liberty.table(tg[0].one(f"cell_{edge}")).lookup(f["slew_ns"], f["detector_pf"][node])


def against_liberty(cell: str, per_corner: dict, libs: dict) -> list[str]:
    bad = []
    for cn, lib in libs.items():
        f = per_corner[cn]
        for arc, (code, ns) in f["variants"]["with"].items():
            lib_ns = _liberty_ns(cell, lib, arc, code, f)
            if not abs(ns - lib_ns) <= LOADING_VS_LIBERTY_REL * lib_ns:
                bad.append(f"{cn} {arc}: {ns:.4g} ns against the Liberty's {lib_ns:.4g} ns")
    return bad


@pytest.fixture(scope="module")
def libs():
    return {cn: liberty.read(char.lib_path(cn)) for cn in CORNERS}


@pytest.mark.parametrize("cell", SLG)
def test_with_detector_against_the_liberty(cell, libs):
    assert against_liberty(cell, loading.report()["cells"][cell], libs) == []


@pytest.mark.parametrize("side", [1, -1])
@pytest.mark.parametrize("cn", CORNERS)
def test_one_corner_just_past_fails_alone(cn, side, libs):
    cell = SLG[0]
    data = loading.report()["cells"][cell]
    arc = "EV -> XT fall"
    code = data[cn]["variants"]["with"][arc][0]
    lib_ns = _liberty_ns(cell, libs[cn], arc, code, data[cn])
    for frac, fails in ((LOADING_VS_LIBERTY_REL * 1.01, True), (LOADING_VS_LIBERTY_REL * 0.99, False)):
        bad = copy.deepcopy(data)
        bad[cn]["variants"]["with"][arc] = [code, lib_ns * (1 + side * frac)]
        got = [g.split(":")[0] for g in against_liberty(cell, bad, libs)]
        assert got == ([f"{cn} {arc}"] if fails else []), (frac, got)
