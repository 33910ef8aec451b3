"""Verilog views (Iltri specification, sections 3.4 and 4.6): the specify
block's delays come from the Liberty file; each module is inside
`celldefine; the committed views equal the regenerated ones; iverilog
compiles every view with and without power pins.
A copy with one delay changed must fail the check."""
from __future__ import annotations

import os
import re
import shutil
import subprocess

import pytest

from iltri import char, fresh, liberty, verilog
from iltri.cells import CELLS, cell_dir, cell_module

LOGIC = [c for c in CELLS if getattr(cell_module(c), "ARCS", None)]


def committed_lib() -> liberty.Group:
    p = char.lib_path(verilog.SPECIFY_CORNER, committed=True)
    assert p.is_file(), p
    return liberty.read(p)


def committed_view(cell: str) -> str:
    p = verilog.view_path(cell, committed=True)
    assert p.is_file(), p
    return p.read_text()


@pytest.mark.parametrize("cell", CELLS)
def test_specify_matches_liberty(cell):
    assert verilog.check(committed_view(cell), cell, committed_lib()) == []


def test_library_view_holds_every_cell():
    p = verilog.library_view_path(committed=True)
    assert p.is_file(), p
    text = p.read_text()
    lib = committed_lib()
    for c in CELLS:
        m = re.search(rf"^module {c} \(.*?^endmodule$", text, re.S | re.M)
        assert m, c
        assert verilog.check(m.group(0), c, lib) == []


def regenerate() -> dict[str, str]:
    """The Verilog views made afresh, as `python3 -m iltri.verilog` makes them,
    from the build's Liberty file, which must be newer than everything it is
    made from: {cell: view, None: library view}."""
    p = verilog.build_liberty_path()
    fresh.require_fresh(p, verilog.liberty_sources(), remedy="python3 -m iltri.char")
    lib = liberty.read(p)
    views = {c: verilog.module_text(c, verilog.specify_text(c, lib)) for c in CELLS}
    return {**views, None: verilog.library_text([views[c] for c in CELLS])}


@pytest.fixture(scope="module")
def regenerated():
    return regenerate()


@pytest.mark.parametrize("cell", CELLS)
def test_committed_equals_regenerated(cell, regenerated):
    assert committed_view(cell) == regenerated[cell]


def test_committed_library_view_equals_regenerated(regenerated):
    assert verilog.library_view_path(committed=True).read_text() == regenerated[None]


def test_regeneration_from_an_old_liberty_fails(tmp_path, monkeypatch):
    """A copy of the build's Liberty file dated before its sources: the
    regeneration refuses it; dated after them, it is read."""
    src = verilog.build_liberty_path()
    assert src.is_file(), f"{src} (run `python3 -m iltri.char`)"
    old = tmp_path / src.name
    shutil.copyfile(src, old)
    monkeypatch.setattr(verilog, "build_liberty_path", lambda: old)
    os.utime(old, ns=(10**18, 10**18))          # 2001: older than every source
    with pytest.raises(fresh.StaleOutput, match="older than"):
        regenerate()
    newest = max(s.stat().st_mtime_ns for s in verilog.liberty_sources())
    os.utime(old, ns=(newest, newest))
    assert set(regenerate()) == set(CELLS) | {None}


def test_regeneration_after_a_touched_source_fails(tmp_path, monkeypatch):
    """A copy of one source (the SLG cell's .py) touched after the Liberty file."""
    lib = verilog.build_liberty_path()
    assert lib.is_file(), f"{lib} (run `python3 -m iltri.char`)"
    src = tmp_path / "iltri_slg_and2_x1.py"
    shutil.copyfile(cell_dir("iltri_slg_and2_x1") / "iltri_slg_and2_x1.py", src)
    t = lib.stat().st_mtime_ns
    os.utime(src, ns=(t + 10**9, t + 10**9))
    real = verilog.liberty_sources()
    monkeypatch.setattr(verilog, "liberty_sources", lambda: real + [src])
    with pytest.raises(fresh.StaleOutput, match="iltri_slg_and2_x1.py"):
        regenerate()


def test_regeneration_without_liberty_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(verilog, "build_liberty_path", lambda: tmp_path / "none.lib")
    with pytest.raises(fresh.StaleOutput, match="missing"):
        regenerate()


@pytest.mark.parametrize("cell", CELLS)
def test_module_inside_celldefine(cell):
    """Each module inside `celldefine (Iltri specification, section 3.4): the
    cell's committed view, its module in the library view, and the generator."""
    assert verilog.celldefine_problems(committed_view(cell)) == []
    assert verilog.celldefine_problems(verilog.module_text(cell)) == []
    text = verilog.library_view_path(committed=True).read_text()
    assert verilog.celldefine_problems(text) == []
    assert re.search(rf"^`celldefine\n//[^\n]*\nmodule {cell} \(.*?^endmodule\n`endcelldefine$",
                     text, re.S | re.M), cell


@pytest.mark.parametrize("damage", ["drop_open", "drop_close", "two_in_one", "outside"])
def test_celldefine_check_fails_on_damage(damage):
    """Deliberate test bugs on copies of a view: a directive dropped, two
    modules in one pair, a module outside any pair."""
    text = committed_view(CELLS[0])
    bad = {"drop_open": text.replace("`celldefine\n", "", 1),
           "drop_close": text.replace("`endcelldefine\n", "", 1),
           "two_in_one": text.replace("endmodule\n", "endmodule\nmodule extra ();\nendmodule\n", 1),
           "outside": text + "module extra ();\nendmodule\n"}[damage]
    assert verilog.celldefine_problems(bad) != []


def test_every_logic_cell_has_paths():
    for c in LOGIC:
        paths = verilog.specify_delays(c, committed_lib())
        # one path per timing group: per output, input and condition
        groups = {(o, a["pin"], char.arc_when(c, a)) for a in cell_module(c).ARCS
                  for o, _ in a["outputs"]}
        assert len(paths) == len(groups), c
        assert all(r > 0 and f > 0 for _, _, _, r, f in paths)


@pytest.mark.parametrize("power", [False, True], ids=["no_power_pins", "power_pins"])
def test_iverilog_compiles(power, tmp_path):
    iv = shutil.which("iverilog")
    assert iv, "iverilog not found"
    files = [str(verilog.view_path(c, committed=True)) for c in CELLS]
    for extra in ([], ["-gspecify"]):
        cmd = [iv, "-g2005", *extra, "-o", str(tmp_path / "a.out")] + (["-DUSE_POWER_PINS"] if power else []) + files
        p = subprocess.run(cmd, capture_output=True, text=True, timeout=120)
        assert p.returncode == 0 and not re.search(r"error|warning", p.stdout + p.stderr, re.I), \
            p.stdout + p.stderr
    lib_v = str(verilog.library_view_path(committed=True))
    p = subprocess.run([iv, "-g2005", "-gspecify", "-o", str(tmp_path / "b.out")]
                       + (["-DUSE_POWER_PINS"] if power else []) + [lib_v],
                       capture_output=True, text=True, timeout=120)
    assert p.returncode == 0, p.stdout + p.stderr


def _changed(text: str, delta: float) -> str:
    """Deliberate test bug: the first specify delay changed by `delta` ns."""
    m = re.search(r"(\) = \()([-0-9.]+)", text)
    assert m
    return text[:m.start(2)] + f"{float(m.group(2)) + delta:.3f}" + text[m.end(2):]


@pytest.mark.parametrize("delta", [0.002, -0.002, 0.01])
def test_check_fails_on_changed_delay(delta):
    c = LOGIC[0]
    assert verilog.check(_changed(committed_view(c), delta), c, committed_lib()) != []


def test_check_fails_on_missing_or_extra_path():
    c = LOGIC[0]
    text = committed_view(c)
    lines = text.splitlines()
    k = next(i for i, s in enumerate(lines) if " => " in s)
    dropped = "\n".join(lines[:k] + lines[k + 1:])
    doubled = "\n".join(lines[:k + 1] + [lines[k]] + lines[k + 1:])
    assert verilog.check(dropped, c, committed_lib()) != []
    assert verilog.check(doubled, c, committed_lib()) != []
    assert verilog.check(text.replace("specify", "spec_ify"), c, committed_lib()) != []


# --- Dynamic cells: paths to the dynamic nodes (Iltri specification, section 3.5) --------------

def _lib(which: str) -> liberty.Group:
    if which == "committed":
        return committed_lib()
    p = verilog.build_liberty_path()
    assert p.is_file(), f"{p} (run `python3 -m iltri.char`)"
    return liberty.read(p)


@pytest.mark.parametrize("which", ["committed", "built"])
def test_dynamic_node_paths(which, tmp_path):
    """Each DR-SLG gate's specify block, made from the Liberty file, has a
    path from every data input and from PC and EV to a dynamic node (XT or
    XF) and to an output, each under its group's `when`; a dynamic node's
    delays are its tables read at its max_capacitance (the stated detector
    load: its tables end there), the others' at the block's load; the
    check passes on it and iverilog -gspecify compiles it."""
    lib = _lib(which)
    x1, x2 = verilog.specify_point()
    cells = char.dynamic_cells(LOGIC)
    assert cells
    for c in cells:
        det = liberty.detector_pins(c)
        paths = verilog.specify_delays(c, lib)
        for p in char.inputs(c):
            assert any(i == p and o in det for _, i, o, _, _ in paths), (c, p)
            assert any(i == p and o not in det for _, i, o, _, _ in paths), (c, p)
        cg = liberty.cell(lib, c)
        n = 0
        for cond, i, o, r, f in paths:
            pg = cg.one("pin", o)
            load = liberty.number(pg.attrs["max_capacitance"]) if o in det else x2
            if o in det:
                assert load == float(liberty.num(liberty.detector_load(verilog.SPECIFY_CORNER, o, lib)))
            (t,) = [t for t in pg.find("timing") if t.attrs["related_pin"] == i
                    and liberty.sdf_cond(t.attrs["when"]) == cond]
            got = {e: liberty.table(t.one(f"cell_{e}")).lookup(x1, load)
                   for e in ("rise", "fall") if t.find(f"cell_{e}")}
            assert (r, f) == (got.get("rise", got.get("fall")), got.get("fall", got.get("rise")))
            n += o in det
        assert n >= len(char.inputs(c))
        text = verilog.module_text(c, verilog.specify_text(c, lib))
        assert verilog.check(text, c, lib) == []
        assert re.search(r"^\s*if \(.+\) \(AT => X[TF]\) = ", text, re.M), c
        src = tmp_path / f"{c}.v"
        src.write_text(text)
        iv = shutil.which("iverilog")
        assert iv, "iverilog not found"
        p = subprocess.run([iv, "-g2005", "-gspecify", "-o", str(tmp_path / "a.out"), str(src)],
                           capture_output=True, text=True, timeout=120)
        assert p.returncode == 0 and not re.search(r"error|warning", p.stdout + p.stderr, re.I), \
            p.stdout + p.stderr


def test_dynamic_node_without_max_capacitance_fails():
    """Deliberate test bug on a copy: XT without max_capacitance; the specify
    block cannot say where its delays were read and must not be written."""
    import copy
    lib = copy.deepcopy(_lib("built"))
    c = char.dynamic_cells(LOGIC)[0]
    del liberty.cell(lib, c).one("pin", "XT").attrs["max_capacitance"]
    with pytest.raises(liberty.LibertyError):
        verilog.specify_delays(c, lib)


# --- A state-holding cell: conditions on its held state -------------------------------------

HELD = [c for c in LOGIC if getattr(cell_module(c), "INTERNAL_NODES", None)]


@pytest.mark.parametrize("cell", HELD)
def test_held_state_conditions_name_the_models_regs(cell):
    """Each specify condition of a state-holding cell names only its inputs
    and the model's regs of its internal nodes (the Liberty's internal pins),
    at least one path names an internal node, and a Liberty copy whose when
    names a node the model has no reg for (a deliberate test bug) raises."""
    import copy
    lib = committed_lib()
    regs = set(verilog.model_regs(cell))
    nodes = set(cell_module(cell).INTERNAL_NODES)
    assert nodes <= regs
    paths = verilog.specify_delays(cell, lib)
    used = set()
    for cond, i, o, _, _ in paths:
        names = set(re.findall(r"\b([A-Za-z_]\w*) == 1'b[01]", cond))
        assert names <= set(char.inputs(cell)) | nodes, cond
        used |= names & nodes
    assert used == nodes
    bad = copy.deepcopy(lib)
    t = next(t for p in liberty.cell(bad, cell).find("pin") for t in p.find("timing")
             if "G" in t.attrs.get("when", ""))
    t.attrs["when"] = t.attrs["when"].replace("G", "GB")
    with pytest.raises(liberty.LibertyError):
        verilog.specify_delays(cell, bad)
