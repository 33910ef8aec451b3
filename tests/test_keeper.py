"""The delay cost of the DR-SLG gates' full keeper (iltri/keeper.py), printed
on their datasheets (Iltri specification, sections 3.6 and 4.3): the report
read with its freshness, the keeper's devices found and taken out, the
slowest code picked, and the keeper's figure compared with the Liberty."""
from __future__ import annotations

import json
import os
import re

import pytest

from iltri import datasheet as ds
from iltri import keeper, liberty
from iltri.ngspice import SimError, cell_netlist

SLG = keeper.slg_cells()
LANDED_LIKE = """.subckt g AT AF PC EV QT QF XT XF VDD VSS
X0 XT PC VDD VDD sg13_lv_pmos w=0.74u l=0.13u
X1 VDD XF XT VDD sg13_lv_pmos w=0.3u l=0.13u
X2 QT XT VSS VSS sg13_lv_nmos w=0.74u l=0.13u
.ends
"""


def test_there_are_slg_cells():
    assert "iltri_slg_and2_x1" in SLG


@pytest.mark.parametrize("cell", SLG)
def test_without_keeper_takes_out_the_output_gated_devices(cell):
    sub, _ = cell_netlist(cell, "typ")
    bare, gone = keeper.without_keeper(sub)
    # the weak feedback PMOS and the output-gated NMOS of each node: four
    assert len(gone) == 4, gone
    kinds = sorted(ln.split()[5] for ln in gone)
    assert kinds == ["sg13_lv_nmos", "sg13_lv_nmos", "sg13_lv_pmos", "sg13_lv_pmos"], gone
    assert all(ln.split()[2] in ("QT", "QF") for ln in gone)
    assert all(ln.split()[1] in ("XT", "XF") or ln.split()[3] in ("XT", "XF")
               for ln in gone if ln.split()[5] == "sg13_lv_pmos")
    assert len(bare.splitlines()) == len(sub.splitlines()) - 4


def test_a_cell_without_a_full_keeper_is_refused():
    with pytest.raises(SimError, match="no full keeper"):
        keeper.without_keeper(LANDED_LIKE)


@pytest.mark.parametrize("order", [(("00", 0.2), ("11", 0.3)), (("11", 0.3), ("00", 0.2))])
def test_slowest_is_the_largest_in_either_order(order):
    assert keeper.slowest(dict(order)) == ("11", 0.3)


def test_slowest_of_nothing_fails():
    with pytest.raises(SimError):
        keeper.slowest({})


# --- The report ------------------------------------------------------------------

def test_report_is_fresh_and_whole():
    data = keeper.report()
    for c in SLG:
        for cn in ds.corners():
            f = data["cells"][c]["corners"][cn]
            assert f["with"][1] > 0 and f["without"][1] > 0
            # the keeper fights the pull-down at the start of evaluate: a cost, never a gain
            assert f["with"][1] > f["without"][1], (c, cn, f)
            assert f["cost"] == pytest.approx(f["with"][1] / f["without"][1] - 1)
            for p in ("XT", "XF"):
                assert f["detector_load_pf"][p] == pytest.approx(liberty.detector_load(cn, p))


def test_report_missing_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(keeper, "report_path", lambda: tmp_path / "keeper.json")
    with pytest.raises(Exception, match="missing"):
        keeper.report()


def test_report_garbled_fails(tmp_path, monkeypatch):
    p = tmp_path / "keeper.json"
    p.write_text("{ not json")
    monkeypatch.setattr(keeper, "report_path", lambda: p)
    monkeypatch.setattr(keeper, "report_sources", lambda cells: [keeper.__file__])
    os.utime(p, None)
    with pytest.raises(SimError, match="unreadable"):
        keeper.report()


def test_report_short_of_a_cell_fails(tmp_path, monkeypatch):
    data = json.loads(keeper.report_path().read_text())
    data["cells"].pop(SLG[-1])
    p = tmp_path / "keeper.json"
    p.write_text(json.dumps(data))
    monkeypatch.setattr(keeper, "report_path", lambda: p)
    monkeypatch.setattr(keeper, "report_sources", lambda cells: [keeper.__file__])
    with pytest.raises(SimError, match="no figures"):
        keeper.report()


def test_report_older_than_a_source_fails(tmp_path, monkeypatch):
    p = tmp_path / "keeper.json"
    p.write_text(keeper.report_path().read_text())
    src = tmp_path / "source.py"
    src.write_text("# newer than the report\n")
    os.utime(p, ns=(1_000_000_000, 1_000_000_000))
    monkeypatch.setattr(keeper, "report_path", lambda: p)
    monkeypatch.setattr(keeper, "report_sources", lambda cells: [src])
    with pytest.raises(Exception, match="older than"):
        keeper.report()


# --- Against the Liberty ------------------------------------------------------------

def _when_of(cell: str, code: str) -> str:
    """The Liberty `when` of the EV rise arc of a code (bits in INPUTS order)."""
    from iltri import char, slg
    from iltri.cells import cell_module
    m = cell_module(cell)
    c = dict(zip(m.INPUTS, (int(b) for b in code)))
    for a in m.ARCS:
        if a["pin"] == "EV" and a["edge"] == "rise" and all(
                a["setup"][-1][p] == v for p, v in slg.levels(c).items()):
            return char.arc_when(cell, a)
    raise AssertionError(f"{cell}: no EV rise arc of code {code}")


# An ideal ramp (this bench) against the characteriser's gate-driven edge of the
# same 20-80 % transition: the with-keeper figures of 2026-12-17 lay 7 % (SLG
# AND2, both corners) to 11 % (carry gate, slow) below the Liberty. 15 % still finds a
# factor of 2, and the precharge arc (the output falling from PC: 34 % below
# EV's on the carry gate at typ) in place of the evaluate arc.
KEEPER_VS_LIBERTY_REL = 0.15


def _liberty_ns(cell: str, lib, code: str, data: dict) -> float:
    """The Liberty's EV -> output delay of a code at the report's point."""
    from iltri.cells import cell_module
    m = cell_module(cell)
    q = "QT" if m.FUNCTION_OF(dict(zip(m.INPUTS, (int(b) for b in code)))) else "QF"
    when = _when_of(cell, code)
    tg = liberty.timing_groups(liberty.cell(lib, cell), q, "EV", when)
    assert len(tg) == 1, (q, when)
    return liberty.table(tg[0].find("cell_rise")[0]).lookup(data["slew_ns"], data["load_pf"])


def against_liberty(cell: str, data: dict, libs: dict) -> list[str]:
    """The corners whose with-keeper figure lies past KEEPER_VS_LIBERTY_REL
    of the Liberty's table at the same point and code."""
    bad = []
    for cn, (_, lib) in libs.items():
        code, ns = data["corners"][cn]["with"]
        lib_ns = _liberty_ns(cell, lib, code, data)
        if not abs(ns - lib_ns) <= KEEPER_VS_LIBERTY_REL * lib_ns:
            bad.append(f"{cn}: {ns:.4g} ns against the Liberty's {lib_ns:.4g} ns (code {code})")
    return bad


@pytest.fixture(scope="module")
def committed_libs():
    return ds.load_libraries()


@pytest.mark.parametrize("cell", SLG)
def test_keeper_figure_against_the_liberty(cell, committed_libs):
    """The with-keeper figure (ideal EV ramp) lies within 15 % of the
    Liberty's EV -> output table at the same point and code: a factor of 2,
    a falling edge (the precharge arcs) or another output would be past it."""
    assert against_liberty(cell, keeper.report()["cells"][cell], committed_libs) == []


@pytest.mark.parametrize("side", [1, -1])
@pytest.mark.parametrize("corner_name", ["typ", "slow"])
@pytest.mark.parametrize("cell", SLG)
def test_one_corner_just_past_fails_alone(cell, corner_name, side, committed_libs):
    """A copy of the report whose figure at one corner lies just past the
    limit (above or below the Liberty's value) fails at that corner alone;
    just inside it passes; twice the figure fails."""
    import copy
    data = keeper.report()["cells"][cell]
    code = data["corners"][corner_name]["with"][0]
    lib_ns = _liberty_ns(cell, committed_libs[corner_name][1], code, data)
    for frac, fails in ((KEEPER_VS_LIBERTY_REL * 1.01, True), (KEEPER_VS_LIBERTY_REL * 0.99, False)):
        bad = copy.deepcopy(data)
        bad["corners"][corner_name]["with"] = [code, lib_ns * (1 + side * frac)]
        got = against_liberty(cell, bad, committed_libs)
        assert [g.split(":")[0] for g in got] == ([corner_name] if fails else []), (frac, got)
    bad = copy.deepcopy(data)
    bad["corners"][corner_name]["with"] = [code, data["corners"][corner_name]["with"][1] * 2]
    assert [g.split(":")[0] for g in against_liberty(cell, bad, committed_libs)] == [corner_name]


def test_datasheet_without_a_fresh_report_stops(tmp_path, monkeypatch):
    """The datasheet of a DR-SLG gate stops with a DatasheetError (no sheet
    with a blank) when the keeper report is missing."""
    monkeypatch.setattr(keeper, "report_path", lambda: tmp_path / "keeper.json")
    with pytest.raises(ds.DatasheetError, match="keeper figures"):
        ds.keeper_section(SLG[0], ds.corners())
    assert ds.keeper_section("iltri_inv_x1", ds.corners()) == []
