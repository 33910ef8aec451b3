"""The LVS step (Iltri specification, section 4.2) and its damaged copies
(section 4.9).

The clean cells: `python3 -m iltri.lvs` (part of `make all`) runs the kit
once a row, in parallel, and writes build/reports/lvs.json; the tests here
READ that file. A row fails when the file is missing, does not parse, lacks
the row, is older than a layout, CDL or source it was made from, when a
layout, CDL or run-folder file it hashed changed since, when its layout is
older than one of its sources, when the stored run folder judged again
disagrees, or when its verdict (the kit's log, the .lvsdb, the port order)
is not a pass. Each of these is tested on a verdict file made for the test.

Every cell matches; every patch in tests/cases/lvs/ applied to
a copy of a cell's source (its CDL or its stick file), and every cut case
there (a YAML file naming one Cont or Via1 cut, deleted from a copy of the
built layout of the cell between two taps, nothing else changed), makes the
step fail, and the kit's deck itself reports the mismatch; a missing, truncated or garbled
input, log or report, a run past its time limit and a missing kit script
each make the step fail, and so does an empty (0-byte) layout or one without its
top cell. The routed block uses the same launcher and verdict
(tests/test_block.py). Each damaged copy is a test of its own, with its own
run folder, so that parallel workers share nothing.

Runs after the build: reads build/gds (written by `python3 -m iltri.layout`)
and build/reports/lvs.json (`python3 -m iltri.lvs`), and fails if either is
missing."""
from __future__ import annotations

import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from iltri import lvs
from iltri.cells import CELLS
from iltri.spec import BUILD, ROOT

CASES = ROOT / "tests" / "cases" / "lvs"
PATCHES = sorted(CASES.glob("*.patch"))
CUTS = sorted(CASES.glob("*.yaml"))          # a cut deleted from a copy of a built layout
LOGIC = next(c for c in CELLS if lvs.has_devices(lvs.read_subckt(lvs.committed_cdl(c), c)))
# a cell without devices, compared in a row beside the reference cell
CTX = next(c for c in CELLS if not lvs.has_devices(lvs.read_subckt(lvs.committed_cdl(c), c)))


def gds_of(cell: str) -> Path:
    top, row, labelled = lvs.row_of(cell, lvs.committed_cdl(cell))
    return BUILD / "gds" / (f"{top}.gds" if labelled == cell else "iltri_cells.gds")


REPORT = BUILD / "reports" / lvs.REPORT_JSON


@pytest.fixture(scope="module")
def build_report():
    """The build's verdict file, with its problems (cheap: hashes and times)."""
    return lvs.check_report(REPORT, lvs.expected_rows())


def test_build_verdict_file(build_report):
    data, probs = build_report
    assert not probs[""], probs[""]
    assert sorted(data["rows"]) == sorted(CELLS)


@pytest.mark.parametrize("cell", CELLS)
def test_cell_matches(cell, build_report):
    assert gds_of(cell).is_file(), f"layout not built: {gds_of(cell)}"
    data, probs = build_report
    assert not probs[""], probs[""]
    assert not probs[cell], probs[cell]
    e = data["rows"][cell]
    assert e["passed"] and not e["reasons"], e["line"]
    assert e["kit_match"] is True and e["log_verdict"] == "match", e["line"]
    assert e["port_order"] == {"checked": True, "ok": True, "problems": []}, e["port_order"]


@pytest.mark.parametrize("cell", CELLS)
def test_build_run_folder_agrees(cell, build_report):
    """The stored run folder, judged again, gives the verdict of the file."""
    data, probs = build_report
    assert not probs[""] and not probs[cell], probs
    e = data["rows"][cell]
    _, row, labelled = lvs.row_of(cell, lvs.committed_cdl(cell))
    assert e["row"] == row
    problems = lvs.kit_verdict(Path(e["run_dir"]), e["top"], lvs.ports_of(labelled))
    assert (problems == []) == e["kit_match"], problems


def _build_run(build_report, cell: str = LOGIC) -> Path:
    """The build's run folder of `cell`, usable only when its verdict is."""
    data, probs = build_report
    assert not probs[""] and not probs[cell], probs
    e = data["rows"][cell]
    assert e["passed"], e["line"]
    return Path(e["run_dir"])


# --- the verdict file's own checks, on a file made for the test ---------------------
@pytest.fixture
def fake_report(tmp_path):
    """A verdict file for LOGIC made from copies of its built layout and its
    row's committed CDLs, with a run folder of stand-in files: fresh, so it
    has no problem."""
    top, row, _ = lvs.row_of(LOGIC, lvs.committed_cdl(LOGIC))
    src = gds_of(LOGIC)
    assert src.is_file(), f"{src} not built"
    gds = tmp_path / src.name
    shutil.copy(src, gds)
    cdl = {}
    for c in dict.fromkeys(row):
        cdl[c] = tmp_path / f"{c}.cdl"
        shutil.copy(lvs.committed_cdl(c), cdl[c])
    run = tmp_path / "run"
    run.mkdir()
    files = {}
    for f in lvs.RUN_FILES:
        name = f.format(top=top)
        (run / name).write_text(f"stand-in {name}\n")
        files[name] = {"path": str(run / name), "sha256": lvs.sha256(run / name)}
    hashed = lambda q: {"path": str(q.resolve()), "sha256": lvs.sha256(q)}
    data = {"gate": "test", "jobs": 1, "wall_s": 1.0, "cpu_s": 1.0, "passed": True,
            "rows": {LOGIC: {"cell": LOGIC, "top": top, "row": row, "passed": True,
                             "reasons": [], "kit_match": True, "log_verdict": "match",
                             "port_order": {"checked": True, "ok": True, "problems": []},
                             "gds": hashed(gds), "cdl": {c: hashed(q) for c, q in cdl.items()},
                             "run_dir": str(run), "run_files": files, "seconds": 1.0,
                             "line": f"{LOGIC}: PASS"}}}
    rep = tmp_path / "lvs.json"
    rep.write_text(json.dumps(data))
    expected = [{"cell": LOGIC, "top": top, "row": row, "gds": gds.resolve(),
                 "cdl": {c: q.resolve() for c, q in cdl.items()}}]
    return rep, expected, data


def _problems(rep, expected):
    return [p for ps in lvs.check_report(rep, expected)[1].values() for p in ps]


def _older(path: Path, than: Path) -> None:
    t = than.stat().st_mtime
    os.utime(path, (t - 10, t - 10))


def test_fresh_fake_report_has_no_problem(fake_report):
    rep, expected, _ = fake_report
    assert _problems(rep, expected) == []


def test_missing_verdict_file_fails(fake_report):
    rep, expected, _ = fake_report
    rep.unlink()
    assert any("verdict file missing" in p for p in _problems(rep, expected))


@pytest.mark.parametrize("change", ["truncated", "not_json", "wrong_types", "no_rows"])
def test_garbled_verdict_file_fails(change, fake_report):
    rep, expected, data = fake_report
    if change == "truncated":
        rep.write_text(rep.read_text()[:60])
    elif change == "not_json":
        rep.write_text("\x00\xff LVS ?\n")
    elif change == "wrong_types":
        data["rows"][LOGIC]["passed"] = "yes"
        rep.write_text(json.dumps(data))
    else:
        del data["rows"]
        rep.write_text(json.dumps(data))
    probs = _problems(rep, expected)
    assert any("does not parse" in p or "not an LVS verdict" in p for p in probs), probs


def test_verdict_file_without_the_row_fails(fake_report):
    rep, expected, data = fake_report
    data["rows"] = {}
    rep.write_text(json.dumps(data))
    _, probs = lvs.check_report(rep, expected)
    assert any("not in the verdict file" in p for p in probs[LOGIC]), probs


def test_verdict_file_with_a_row_not_built_fails(fake_report):
    rep, expected, data = fake_report
    data["rows"]["iltri_gone_x1"] = data["rows"][LOGIC]
    rep.write_text(json.dumps(data))
    _, probs = lvs.check_report(rep, expected)
    assert any("no longer built" in p for p in probs[""]), probs


def test_verdict_older_than_gds_fails(fake_report):
    rep, expected, _ = fake_report
    gds = expected[0]["gds"]
    _older(rep, gds)
    _, probs = lvs.check_report(rep, expected)
    assert any(f"older than {gds}" in p for p in probs[""]), probs


def test_verdict_older_than_cdl_fails(fake_report):
    rep, expected, _ = fake_report
    cdl = expected[0]["cdl"][LOGIC]
    os.utime(cdl, None)                 # the CDL rewritten after the verdict
    _older(rep, cdl)
    _, probs = lvs.check_report(rep, expected)
    assert any(f"older than {cdl}" in p for p in probs[""]), probs


@pytest.mark.parametrize("source", ["stick", "cell_py", "iltri/stick.py", "iltri/layout.py",
                                    "iltri/tech.py", "iltri/schematic.py", "iltri/lvs.py",
                                    "iltri/cells.py", "spec"])
def test_verdict_older_than_a_source_fails(source, fake_report):
    """The verdict must be newer than every source its layout and CDL are made
    from (the real sources are left alone: the verdict file is made older)."""
    rep, expected, _ = fake_report
    src = {"stick": lvs.committed_cdl(LOGIC).with_suffix(".stick"),
           "cell_py": lvs.committed_cdl(LOGIC).with_suffix(".py"),
           "spec": lvs.SPEC_FILE}.get(source, ROOT / source)
    assert src in lvs.row_sources(expected[0]["row"]), src
    _older(rep, src)
    _, probs = lvs.check_report(rep, expected)
    assert any(p == f"verdict file is older than {src}" for p in probs[""]), probs


def test_changed_gds_fails(fake_report):
    rep, expected, _ = fake_report
    gds = expected[0]["gds"]
    gds.write_bytes(gds.read_bytes() + b"\0")
    _older(gds, rep)
    _, probs = lvs.check_report(rep, expected)
    assert any("layout" in p and "changed since the verdict" in p for p in probs[LOGIC]), probs


def test_changed_cdl_fails(fake_report):
    rep, expected, _ = fake_report
    cdl = expected[0]["cdl"][LOGIC]
    cdl.write_text(cdl.read_text().replace(".ENDS", "* changed\n.ENDS"))
    _older(cdl, rep)
    _, probs = lvs.check_report(rep, expected)
    assert any(f"CDL of {LOGIC}" in p and "changed since" in p for p in probs[LOGIC]), probs


def test_verdict_made_from_another_gds_fails(fake_report, tmp_path):
    rep, expected, _ = fake_report
    other = tmp_path / "other.gds"
    shutil.copy(expected[0]["gds"], other)
    _older(other, rep)
    expected[0]["gds"] = other.resolve()
    _, probs = lvs.check_report(rep, expected)
    assert any("verdict made from" in p for p in probs[LOGIC]), probs


@pytest.mark.parametrize("change", ["changed", "missing"])
def test_changed_run_folder_fails(change, fake_report):
    rep, expected, data = fake_report
    log = Path(data["rows"][LOGIC]["run_files"][f"{expected[0]['top']}.log"]["path"])
    if change == "missing":
        log.unlink()
    else:
        log.write_text(log.read_text() + lvs.LOG_MATCH + "\n")
    _, probs = lvs.check_report(rep, expected)
    assert any(str(log) in p for p in probs[LOGIC]), probs


def test_gds_older_than_its_stick_fails(fake_report):
    """A layout step that failed and left an old layout: its verdict must not count."""
    rep, expected, _ = fake_report
    stick = lvs.committed_cdl(LOGIC).with_suffix(".stick")
    _older(expected[0]["gds"], stick)
    _, probs = lvs.check_report(rep, expected)
    assert any("older than its source" in p and stick.name in p for p in probs[LOGIC]), probs


# --- damaged copies -----------------------------------------------------------

def apply_patch(patch: Path, dest: Path) -> tuple[str, Path]:
    """Copy the source the patch names (its `--- a/cells/<cell>/<file>` line)
    into dest and apply the patch there. Returns (cell, damaged copy). A
    patch is named <variant>-<cell>.patch, after the cell it damages."""
    text = patch.read_text()
    head = "\n".join(text.splitlines()[:3]).lower()
    assert "deliberate test bug" in head, f"{patch}: first lines must say so"
    m = re.search(r"^--- a/(cells/([^/]+)/[^\s]+)$", text, re.M)
    assert m, f"{patch}: no '--- a/cells/<cell>/<file>' line"
    src, cell = ROOT / m.group(1), m.group(2)
    assert patch.stem.endswith(f"-{cell}"), f"{patch.name}: not named after {cell}"
    copy = dest / src.name
    shutil.copyfile(src, copy)
    res = subprocess.run(["patch", "--batch", "--silent", "--no-backup-if-mismatch",
                          str(copy), "-i", str(patch)], capture_output=True, text=True)
    assert res.returncode == 0, f"{patch} does not apply: {res.stdout}{res.stderr}"
    assert copy.read_text() != src.read_text()
    return cell, copy


CUT_LAYERS = ("Cont", "Via1")


def _snapshot(ly, top) -> dict:
    """Every layer's shapes of the layout below `top`, flattened and merged,
    and its texts: what a cut case must leave unchanged but for the cut."""
    import klayout.db as kdb

    out = {}
    for li in ly.layer_indexes():
        info = ly.get_info(li)
        key = (info.layer, info.datatype)
        out[key] = kdb.Region(top.begin_shapes_rec(li)).merged()
        out[(key, "texts")] = sorted((t.string, t.x, t.y) for t in
                                     kdb.Texts(top.begin_shapes_rec(li)).each())
    return out


def apply_cut(case_file: Path, dest: Path) -> tuple[str, Path]:
    """Copy the built layout `<cell>_wrap` into dest and delete there the one
    shape of the case's cut layer (Cont or Via1) in the cell `<cell>` that
    holds the case's point (cell coordinates, um). Asserts that exactly one
    cut went, that nothing else changed (every layer's shapes and texts
    compared before and after) and that the cut opened the net of the pin
    it names (the pin's gate area, from the layout's own netlist, drops to
    none). Returns (cell, damaged copy). A case is named <variant>-<cell>.yaml."""
    import klayout.db as kdb
    import yaml

    from iltri.antenna import net_areas
    from iltri.tech import LAYERS, um2dbu

    text = case_file.read_text()
    head = "\n".join(text.splitlines()[:3]).lower()
    assert "deliberate test bug" in head, f"{case_file}: first lines must say so"
    case = yaml.safe_load(text)
    cell, layer = case["cell"], case["layer"]
    assert case_file.stem.endswith(f"-{cell}"), f"{case_file.name}: not named after {cell}"
    assert layer in CUT_LAYERS, f"{case_file}: layer {layer} is not a cut layer {CUT_LAYERS}"
    top_name, _, labelled = lvs.row_of(cell, lvs.committed_cdl(cell))
    assert labelled == cell, f"{cell}: no devices, no wrapped layout to cut"
    src = gds_of(cell)
    assert src.is_file(), f"layout not built: {src}"
    ly = kdb.Layout()
    ly.read(str(src))
    top, target = ly.cell(top_name), ly.cell(cell)
    assert top is not None and target is not None, f"{src}: no {top_name} or {cell}"
    before = _snapshot(ly, top)
    areas_before = net_areas(ly, target)
    li = ly.find_layer(*LAYERS[layer])
    assert li is not None, f"{src}: no {layer} layer"
    x, y = case["at"]
    pt = kdb.Point(um2dbu(x), um2dbu(y))
    shapes = target.shapes(li)
    hits = [sh for sh in shapes.each() if sh.polygon is not None and sh.polygon.inside(pt)]
    assert len(hits) == 1, f"{case_file.name}: {len(hits)} {layer} shapes of {cell} hold ({x}, {y})"
    cut = hits[0].polygon
    n_before = shapes.size()
    shapes.erase(hits[0])
    assert shapes.size() == n_before - 1
    # nothing else changed: every other layer as it was, the cut layer less
    # the cut alone (at each place the cell is placed)
    after = _snapshot(ly, top)
    assert set(after) == set(before), "layers changed"
    removed = kdb.Region()
    for inst in top.each_inst():
        if inst.cell_index == target.cell_index():
            removed.insert(cut.transformed(inst.cplx_trans))
    assert removed.count() == 1, f"{cell} placed {removed.count()} times in {top_name}"
    key = LAYERS[layer]
    for k in before:
        if k == key:
            assert (removed - before[k]).is_empty(), f"{layer}: the cut was not there"
            assert (after[k] ^ (before[k] - removed)).is_empty(), f"{layer}: more than the cut changed"
            assert after[k].count() == before[k].count() - 1, f"{layer}: not exactly one cut removed"
        elif isinstance(before[k], list):
            assert after[k] == before[k], f"texts of layer {k[0]} changed"
        else:
            assert (after[k] ^ before[k]).is_empty(), f"layer {k} changed"
    # the cut opened the pin's net: its gates are no longer on it
    pin = case["opens"]
    areas_after = net_areas(ly, target)
    assert areas_before[pin].gate_nm2 > 0 and areas_after[pin].gate_nm2 == 0, \
        (pin, areas_before.get(pin), areas_after.get(pin))
    copy = dest / src.name
    ly.write(str(copy))
    return cell, copy


@pytest.mark.parametrize("change", ["no_cut_there", "opens_nothing", "not_a_cut_layer"])
def test_cut_case_checked(change, tmp_path):
    """A cut case that misses its cut, deletes a cut that opens no pin's
    gates, or names a layer that is no cut layer is refused before LVS runs."""
    src = next(f for f in CUTS if f.stem.endswith("-iltri_inv_x1"))
    text = src.read_text()
    new = {"no_cut_there": text.replace("at: [0.64, 2.52]", "at: [0.30, 2.52]"),
           # the NMOS drain's contact: Y keeps its PMOS drain, A keeps its gates
           "opens_nothing": text.replace("at: [0.64, 2.52]", "at: [0.98, 1.68]"),
           "not_a_cut_layer": text.replace("layer: Cont", "layer: Metal1")}[change]
    assert new != text
    bad = tmp_path / src.name
    bad.write_text(new)
    why = {"no_cut_there": "0 Cont shapes of iltri_inv_x1 hold", "opens_nothing": "^\\('A', ",
           "not_a_cut_layer": "is not a cut layer"}[change]
    with pytest.raises(AssertionError, match=why):
        apply_cut(bad, tmp_path)


def damaged_result(patch: Path, tmp_path: Path) -> lvs.Result:
    if patch.suffix == ".yaml":
        cell, copy = apply_cut(patch, tmp_path)
        return lvs.run_cell(cell, gds=copy, run_dir=tmp_path / "run")
    cell, copy = apply_patch(patch, tmp_path)
    if copy.suffix == ".cdl":
        return lvs.run_cell(cell, cell_cdl=copy, run_dir=tmp_path / "run")
    assert copy.suffix == ".stick", copy
    from iltri import layout
    from iltri.stick import compile_file

    compiled = {n: layout.compile_cell(n) for n in {*CELLS, lvs.TAP}}
    compiled[cell] = compile_file(copy)
    gds = layout.write_wrap(compiled, cell, tmp_path)
    cells_gds = layout.write_all_cells(compiled, tmp_path)
    return lvs.run_cell(cell, gds=gds, cells_gds=cells_gds, run_dir=tmp_path / "run")


def test_patches_present():
    """Both sides of the W and L tolerance are planted somewhere; that every
    fault is planted on every cell it applies to is tests/test_faults.py's."""
    variants = {p.stem.rsplit("-", 1)[0] for p in PATCHES}
    for need in ("device_w_plus_1nm", "device_w_minus_1nm", "device_l_plus_1nm",
                 "device_l_minus_1nm", "subckt_ports_swapped"):
        assert need in variants, f"missing damage patch {need}"


SWAPS = sorted(CASES.glob("subckt_ports_swapped-*.patch"))


def _swap_named(problems: list[str]) -> bool:
    return any(".SUBCKT" in p and "!= PORTS" in p for p in problems)


@pytest.mark.parametrize("patch", PATCHES + CUTS, ids=[p.stem for p in PATCHES + CUTS])
def test_damage_caught(patch, tmp_path):
    r = damaged_result(patch, tmp_path)
    assert not r.ok, f"{patch.name}: LVS passed a damaged copy"
    # caught by the kit's deck, not only by this step's own port checks
    assert r.kit_match is False, f"{patch.name}: kit verdict {r.kit_match}: {r.line()}"
    if patch in SWAPS:
        # the step names the swapped .SUBCKT line itself, in the same run
        assert _swap_named(r.problems) and not r.port_order_ok, r.line()


@pytest.mark.parametrize("patch", SWAPS, ids=[p.stem for p in SWAPS])
def test_subckt_ports_swapped_named(patch, tmp_path):
    """The step names the swapped .SUBCKT line itself (its own check, before
    the kit runs; the kit's mismatch on the same copy: test_damage_caught)."""
    cell, copy = apply_patch(patch, tmp_path)
    top, row, labelled = lvs.row_of(cell, copy)
    cdls = {c: lvs.committed_cdl(c) for c in row}
    cdls[cell] = copy
    _, problems = lvs.row_cdl(top, row, labelled, cdls)
    assert _swap_named(problems), problems


# --- broken inputs and outputs -------------------------------------------------

def test_truncated_gds(tmp_path):
    src = gds_of(LOGIC)
    bad = tmp_path / src.name
    data = src.read_bytes()
    bad.write_bytes(data[: len(data) // 2])
    r = lvs.run_cell(LOGIC, gds=bad, run_dir=tmp_path / "run")
    assert not r.ok and r.kit_match is not True, r.line()


@pytest.mark.parametrize("kind", ["wrap", "ctx"])
def test_empty_gds(kind, tmp_path):
    """A 0-byte layout is a FAIL that says so, for a cell with devices (its
    wrap file) and for one compared in a row (the file of all cells)."""
    empty = tmp_path / "empty.gds"
    empty.write_bytes(b"")
    if kind == "wrap":
        r = lvs.run_cell(LOGIC, gds=empty, run_dir=tmp_path / "run")
    else:
        r = lvs.run_cell(CTX, cells_gds=empty, run_dir=tmp_path / "run")
    assert not r.ok and r.kit_match is None, r.line()
    assert "layout empty (0 bytes)" in r.line(), r.line()


def test_gds_without_top(tmp_path):
    """A layout that reads but lacks the top cell fails before the kit runs."""
    import klayout.db as kdb

    ly = kdb.Layout()
    ly.create_cell("other")
    bad = tmp_path / "other.gds"
    ly.write(str(bad))
    r = lvs.run_cell(LOGIC, gds=bad, run_dir=tmp_path / "run")
    assert not r.ok and r.kit_match is None and "has no cell" in r.line(), r.line()


def test_missing_gds(tmp_path):
    r = lvs.run_cell(LOGIC, gds=tmp_path / "none.gds", run_dir=tmp_path / "run")
    assert not r.ok and "layout missing" in r.line()


def test_missing_cells_gds(tmp_path):
    """A cell compared in context needs the file of all cells."""
    r = lvs.run_cell(CTX, cells_gds=tmp_path / "none.gds", run_dir=tmp_path / "run")
    assert not r.ok and "layout missing" in r.line()


@pytest.mark.parametrize("change", ["missing", "empty", "garbled_line"])
def test_broken_cdl(change, tmp_path):
    cdl = tmp_path / f"{LOGIC}.cdl"
    if change == "empty":
        cdl.write_text("")
    elif change == "garbled_line":
        text = lvs.committed_cdl(LOGIC).read_text()
        cdl.write_text(text.replace(".ENDS", "R1 XT XF 1k\n.ENDS"))
    r = lvs.run_cell(LOGIC, cell_cdl=cdl, run_dir=tmp_path / "run")
    assert not r.ok and r.kit_match is None, r.line()


def test_missing_kit_script(tmp_path, monkeypatch):
    (tmp_path / "kit" / "ihp-sg13g2").mkdir(parents=True)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "kit"))
    r = lvs.run_cell(LOGIC, run_dir=tmp_path / "run")
    assert not r.ok and "kit LVS script missing" in r.line(), r.line()


@pytest.mark.parametrize("exe", ["", "/nonexistent/python3"])
def test_missing_kit_python(exe, tmp_path, monkeypatch):
    """Without the kit's Python (PYTHON_EXE) the check fails; no other Python stands in."""
    monkeypatch.setenv("PYTHON_EXE", exe)
    r = lvs.run_cell(LOGIC, run_dir=tmp_path / "run")
    assert not r.ok and "PYTHON_EXE" in r.line(), r.line()


def test_timeout_fails(tmp_path, monkeypatch):
    """A run past the time limit is killed (with its process group) and fails."""
    monkeypatch.setattr(lvs, "TIMEOUT_S", 0.5)
    r = lvs.run_cell(LOGIC, run_dir=tmp_path / "run")
    assert not r.ok and "killed with its process group" in r.line(), r.line()


def test_exit_code_recorded(build_report):
    """The kit's output is kept in the run folder with its exit code."""
    text = (_build_run(build_report) / lvs.OUT_NAME).read_text()
    assert text.startswith("# ") and "run_lvs.py" in text.splitlines()[0]
    assert text.rstrip().endswith("# exit code: 0")


def _copy_run(build_report, tmp_path) -> tuple[Path, str, list[str]]:
    run = tmp_path / "run"
    shutil.copytree(_build_run(build_report), run)
    return run, f"{LOGIC}_wrap", lvs.ports_of(LOGIC)


def test_clean_run_copy_passes(build_report, tmp_path):
    """The copied run the next tests damage is itself a pass."""
    run, top, ports = _copy_run(build_report, tmp_path)
    assert lvs.kit_verdict(run, top, ports) == []


@pytest.mark.parametrize("change", ["missing", "empty", "garbled", "no_verdict", "both_verdicts"])
def test_broken_log(change, build_report, tmp_path):
    run, top, ports = _copy_run(build_report, tmp_path)
    log = run / f"{top}.log"
    text = log.read_text()
    new = {"missing": None, "empty": "", "garbled": "\x00\x13 ?? LVS ??\n" * 20,
           "no_verdict": text.replace(lvs.LOG_MATCH, ""),
           "both_verdicts": text + "\nERROR : " + lvs.LOG_MISMATCH + "\n"}[change]
    if new is None:
        log.unlink()
    else:
        log.write_text(new)
    with pytest.raises(lvs.LvsError):
        lvs.kit_verdict(run, top, ports)


@pytest.mark.parametrize("change", ["missing", "empty", "truncated"])
def test_broken_lvsdb(change, build_report, tmp_path):
    run, top, ports = _copy_run(build_report, tmp_path)
    db = run / f"{top}.lvsdb"
    if change == "missing":
        db.unlink()
    elif change == "empty":
        db.write_text("")
    else:
        text = db.read_text()
        db.write_text(text[: len(text) // 2])
    with pytest.raises(lvs.LvsError):
        lvs.kit_verdict(run, top, ports)


def test_top_port_order_checked(build_report, tmp_path):
    """Neither the kit's script nor its deck checks the top's port order; the
    step does: the same run read against two ports exchanged must fail."""
    run, top, ports = _copy_run(build_report, tmp_path)
    swapped = [ports[1], ports[0], *ports[2:]]
    problems = lvs.kit_verdict(run, top, swapped)
    assert any("top ports" in p for p in problems), problems


def test_cli(tmp_path):
    """`python3 -m iltri.lvs CELL` prints a verdict line, writes the reports
    (the verdict file fresh and readable by `check_report`) and exits 0 on a
    pass and 1 on a failure (here: no kit script), with no verdict left over."""
    build = tmp_path / "build"
    (build / "gds").mkdir(parents=True)
    shutil.copyfile(gds_of(LOGIC), build / "gds" / gds_of(LOGIC).name)
    env = dict(os.environ, ILTRI_BUILD=str(build), PYTHONPATH=str(ROOT))
    cmd = [sys.executable, "-m", "iltri.lvs", "--jobs", "2", LOGIC]
    ok = subprocess.run(cmd, env=env, cwd=ROOT, capture_output=True, text=True)
    assert ok.returncode == 0, ok.stdout + ok.stderr
    assert f"{LOGIC}: PASS" in ok.stdout
    assert re.search(r"wall [\d.]+ s, CPU [\d.]+ s \(user\+sys of children\)", ok.stdout), ok.stdout
    assert f"{LOGIC}: PASS" in (build / "reports" / "lvs.txt").read_text()
    rep = build / "reports" / lvs.REPORT_JSON
    data, probs = lvs.check_report(rep, lvs.expected_rows([LOGIC], build=build))
    assert not any(probs.values()), probs
    assert data["rows"][LOGIC]["passed"] and data["passed"], data
    (tmp_path / "kit" / "ihp-sg13g2").mkdir(parents=True)
    env["PDK_ROOT"] = str(tmp_path / "kit")
    bad = subprocess.run(cmd, env=env, cwd=ROOT, capture_output=True, text=True)
    assert bad.returncode == 1 and f"{LOGIC}: FAIL" in bad.stdout, bad.stdout + bad.stderr
    assert f"{LOGIC}: FAIL" in (build / "reports" / "lvs.txt").read_text()
    bad_data = json.loads(rep.read_text())
    assert bad_data["passed"] is False and bad_data["rows"][LOGIC]["passed"] is False
    assert bad_data["rows"][LOGIC]["kit_match"] is None, bad_data["rows"][LOGIC]
