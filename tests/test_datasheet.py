"""Datasheet checks (Iltri specification, section 3.6): every built cell has a
committed datasheet equal to the regenerated one; each figure in it equals the
value read from the committed Liberty files; copies patched by the cases in
tests/cases/datasheet/ (deliberate test bugs) fail the check, and Liberty
copies with a table or group removed make generation fail."""
from __future__ import annotations

import copy
import re
from pathlib import Path

import pytest
import yaml

from iltri import datasheet as ds
from iltri import liberty
from iltri.cells import CELLS
from iltri.spec import ROOT

CASES = ROOT / "tests" / "cases" / "datasheet"


def cases(check: str) -> list[Path]:
    found = sorted(p for p in CASES.glob("*.yaml") if load_case(p)["check"] == check)
    assert found, f"no {check} cases in {CASES}"
    return found


def load_case(path: Path) -> dict:
    text = path.read_text()
    assert text.startswith("# Deliberate test bug"), f"{path}: first line must say it is a deliberate test bug"
    return yaml.safe_load(text)


@pytest.fixture(scope="module")
def libs():
    return ds.load_libraries()


def sheet(name: str) -> str:
    p = ds.committed_sheet(name)
    assert p.is_file(), f"committed datasheet missing: {p} (run `python3 -m iltri.datasheet --commit`)"
    return p.read_text()


# --- The committed sheets ------------------------------------------------------------

@pytest.mark.parametrize("name", CELLS)
def test_committed_sheet_equals_regenerated(name, libs):
    assert sheet(name) == ds.committed_text(name, libs), \
        f"{name}: committed datasheet is stale (run `python3 -m iltri.datasheet --commit`)"


@pytest.mark.parametrize("name", CELLS)
def test_figures_equal_liberty(name, libs):
    assert ds.check(sheet(name), name, libs) == []


@pytest.mark.parametrize("name", CELLS)
def test_sheet_names_its_sources(name):
    """The run section's SHA-256 of every source file equals the file's."""
    md = sheet(name)
    rows = ds.tables(md)["Run"][1]
    got = {r[0].strip("`"): r[1] for r in rows}
    for p in ds.sources(name):
        rel = str(p.relative_to(ROOT))
        assert got.get(rel) == ds.sha(p), f"{name}: {rel} hash in the sheet is not the file's"


def test_every_committed_sheet_is_a_built_cell():
    extra = {p.stem for p in ds.DOCS.glob("*.md")} - set(CELLS)
    assert not extra, f"datasheets of cells not built: {sorted(extra)}"


def test_built_sheet_and_picture():
    """The build writes every sheet with its picture beside it."""
    for n in CELLS:
        md = ds.BUILD / "datasheets" / f"{n}.md"
        png = ds.BUILD / "datasheets" / f"{n}.png"
        assert md.is_file() and png.is_file(), f"{n}: run `python3 -m iltri.datasheet`"
        assert png.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n", f"{png} is not a PNG"
        assert f"]({n}.png)" in md.read_text()


# --- Patched sheets must fail ----------------------------------------------------------

SECTIONS = {"timing": "Timing at", "energy": "Internal energy", "pins": "Pins", "leakage": "Leakage"}


def _section_lines(lines: list[str], key: str) -> tuple[int, int, list[str]]:
    """(first row index, end index, header cells) of the table under a section."""
    start = next(i for i, ln in enumerate(lines) if ln.startswith("## " + SECTIONS[key]))
    i = next(i for i in range(start, len(lines)) if lines[i].startswith("|"))
    head = ds._cells(lines[i])
    j = i + 2
    while j < len(lines) and lines[j].startswith("|"):
        j += 1
    return i + 2, j, head


def _find_row(lines, section, first) -> tuple[int, list[str], list[str]]:
    a, b, head = _section_lines(lines, section)
    for k in range(a, b):
        cells = ds._cells(lines[k])
        if cells[0] == first:
            return k, cells, head
    raise AssertionError(f"no row {first!r} under {section}")


def _shift(text: str, units: int) -> str:
    d = len(text.split(".")[1])
    return f"{float(text) + units * 10 ** -d:.{d}f}"


def apply_sheet_case(md: str, op: dict) -> str:
    lines = md.splitlines()
    if "shift" in op:
        s = op["shift"]
        k, cells, head = _find_row(lines, s["section"], s["arc"])
        col = head.index(s["column"])
        cells[col] = _shift(cells[col], s["units"])
        lines[k] = ds._row(cells)
    elif "swap_edge" in op:
        s = op["swap_edge"]
        k, cells, head = _find_row(lines, s["section"], s["arc"])
        col = head.index("output edge")
        cells[col] = {"rise": "fall", "fall": "rise"}[cells[col]]
        lines[k] = ds._row(cells)
    elif "delete_row" in op:
        s = op["delete_row"]
        k, _, _ = _find_row(lines, s["section"], s["arc"])
        del lines[k]
    elif "shift_area" in op:
        k = next(i for i, ln in enumerate(lines) if ln.startswith("- Area (Liberty"))
        m = re.fullmatch(r"(.*: )(\S+)( um2)", lines[k])
        lines[k] = m.group(1) + _shift(m.group(2), op["shift_area"]) + m.group(3)
    elif "slowest_second" in op:
        c = op["slowest_second"]
        a, b, head = _section_lines(lines, "timing")
        col = head.index(f"delay {c} (ps)")
        rows = sorted((ds._cells(lines[i]) for i in range(a, b)), key=lambda r: -float(r[col]))
        assert float(rows[0][col]) > float(rows[1][col]), "the two slowest arcs are equal"
        r = rows[1]
        k = next(i for i, ln in enumerate(lines) if ln.startswith(f"- Slowest arc, {c}:"))
        rel, pin = r[0].split(" -> ")
        lines[k] = f"- Slowest arc, {c}: {r[col]} ps, {rel} -> {pin} {r[2]} when {r[1]}"
    elif "cut_fraction" in op:
        return md[: int(len(md) * op["cut_fraction"])]
    else:
        raise AssertionError(f"unknown case op {op}")
    out = "\n".join(lines) + "\n"
    assert out != md, "the case changed nothing"
    return out


@pytest.mark.parametrize("case", cases("sheet"), ids=lambda p: p.stem)
def test_patched_sheet_fails(case, libs):
    c = load_case(case)
    bad = apply_sheet_case(sheet(c["cell"]), c["op"])
    assert ds.check(bad, c["cell"], libs), f"{case.stem}: the patched sheet passed the check"


def test_shift_by_zero_passes(libs):
    """The limit from the inside: the same figure rewritten unchanged passes, so
    the one-unit cases fail for the figure and not for the rewriting."""
    name = "iltri_slg_and2_x1"
    md = sheet(name)
    lines = md.splitlines()
    k, cells, head = _find_row(lines, "timing", "EV -> QT")
    col = head.index("delay typ (ps)")
    cells[col] = _shift(cells[col], 0)
    lines[k] = ds._row(cells)
    assert ds.check("\n".join(lines) + "\n", name, libs) == []


def test_missing_sheet_fails():
    with pytest.raises(AssertionError):
        sheet("iltri_no_such_cell")


def test_empty_sheet_fails(libs):
    assert ds.check("", "iltri_slg_and2_x1", libs)
    assert ds.check("", "iltri_tap", libs)


# --- Patched Liberty copies must stop generation --------------------------------------

def find_target(lib: liberty.Group, t: dict):
    """(parent, group) named by a case target: a cell, or a timing or
    internal_power group of one of its pins by related pin and when."""
    cg = liberty.cell(lib, t["cell"])
    if "group" not in t:
        return None, cg
    pg = cg.one("pin", t["pin"])
    gs = [g for g in pg.find(t["group"]) if g.attrs.get("related_pin") == t["related"]
          and g.attrs.get("when", "") == t["when"]]
    assert len(gs) == 1, t
    return pg, gs[0]


def patch_liberty(lib: liberty.Group, case: dict) -> liberty.Group:
    """A patched deep copy of a parsed library."""
    lib = copy.deepcopy(lib)
    parent, g = find_target(lib, case["target"])
    op = case["op"]
    if "remove_table" in op:
        found = g.find(op["remove_table"])
        assert len(found) == 1
        g.groups.remove(found[0])
    elif "remove_group" in op:
        parent.groups.remove(g)
    elif "remove_attr" in op:
        del g.attrs[op["remove_attr"]]
    elif "swap_tables" in op:
        a, b = op["swap_tables"]
        ta, tb = g.one(a), g.one(b)
        ta.kind, tb.kind = b, a
    else:
        raise AssertionError(f"unknown case op {op}")
    return lib


def write_libs(libs: dict, corner: str, lib: liberty.Group, tmp_path: Path) -> dict:
    """{corner: path}: the committed files, one corner replaced by `lib`."""
    paths = {c: p for c, (p, _) in libs.items()}
    tmp_path.mkdir(parents=True, exist_ok=True)
    p = tmp_path / paths[corner].name
    p.write_text(liberty.dump(lib))
    paths[corner] = p
    return paths


@pytest.mark.parametrize("case", cases("generation"), ids=lambda p: p.stem)
def test_liberty_table_missing_stops_generation(case, libs, tmp_path):
    c = load_case(case)
    bad = patch_liberty(libs[c["corner"]][1], c)
    paths = write_libs(libs, c["corner"], bad, tmp_path)
    with pytest.raises(ds.DatasheetError):
        ds.committed_text(c["target"]["cell"], ds.load_libraries(paths))


def test_unpatched_dump_generates(libs, tmp_path):
    """The limit from the inside: the committed library written back through
    the same dump gives the same sheet, so the cases above fail for their patch."""
    for corner in libs:
        paths = write_libs(libs, corner, libs[corner][1], tmp_path / corner)
        for n in CELLS:
            relibs = ds.load_libraries(paths)
            assert ds.figures(n, {c: g for c, (_, g) in relibs.items()}) == \
                ds.figures(n, {c: g for c, (_, g) in libs.items()})


@pytest.mark.parametrize("what", ["missing", "garbled"])
def test_unreadable_liberty_stops_generation(what, libs, tmp_path):
    p = tmp_path / "bad.lib"
    if what == "garbled":
        p.write_text(libs["typ"][0].read_text()[:5000].replace("{", "<", 3))
    with pytest.raises(ds.DatasheetError):
        ds.load_libraries({"typ": p})


# --- The slowest arc -------------------------------------------------------------------

def test_slowest_arc_both_orders():
    fast = ds.Arc("Y", "A", "", "rise", {"typ": 0.10})
    slow = ds.Arc("Y", "B", "", "fall", {"typ": 0.25})
    assert ds.slowest_arc([fast, slow], "typ") is slow
    assert ds.slowest_arc([slow, fast], "typ") is slow


def test_slowest_arc_of_none_fails():
    with pytest.raises(ds.DatasheetError):
        ds.slowest_arc([], "typ")


# --- A state-holding cell: its function as the Liberty's statetable ------------------------

HELD = [c for c in CELLS if getattr(__import__("iltri.cells", fromlist=["x"]).cell_module(c),
                                    "INTERNAL_NODES", None)]


@pytest.mark.parametrize("name", HELD)
def test_held_function_shown_and_checked(name, libs):
    """The sheet of a state-holding cell shows the Liberty's statetable (every
    row) and each output's function or state_function; deliberate test bugs
    on copies of the sheet (one next state changed, one output's expression
    negated) fail the check, and so does a Liberty copy whose statetable
    differs between the corners."""
    md = sheet(name)
    st, funcs = ds.held_function(name, {c: g for c, (_, g) in libs.items()})
    head, rows = ds.held_table(st)
    assert ds.tables(md)["Function"] == (head, rows)
    for p, a, e in funcs:
        assert f"- Output {p} = {e} ({a})" in md
    assert {a for _, a, _ in funcs} == {"function", "state_function"}
    row = "| " + " | ".join(rows[3]) + " |"
    assert row in md
    changed = rows[3][:-1] + ["H" if rows[3][-1] != "H" else "L"]
    bad = md.replace(row, "| " + " | ".join(changed) + " |", 1)
    assert ds.check(bad, name, libs) != []
    p, a, e = funcs[0]
    assert ds.check(md.replace(f"- Output {p} = {e} ({a})", f"- Output {p} = !({e}) ({a})"),
                    name, libs) != []
    other = dict(libs)
    c0 = next(iter(other))
    lib = copy.deepcopy(other[c0][1])
    g = liberty.cell(lib, name).one("statetable")
    g.attrs["table"] = g.attrs["table"].replace(": L H", ": L L", 1)
    other[c0] = (other[c0][0], lib)
    assert ds.check(md, name, other) != []
