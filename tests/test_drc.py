"""The DRC gate (Iltri specification, section 4.1) and the cases that must
fail it.

The build's targets: `python3 -m iltri.drc` (part of `make all`) runs the kit
once over one layout holding every `<cell>_wrap` and the abutment array and
writes a verdict per target to build/reports/drc.json; the tests here READ that
file. A target fails when the file is missing, does not parse, lacks the
target, is older than a layout or source it was made from (or than the gate),
when its layout changed since, when its layout is older than one of its
sources (a layout step that failed and left an old file), when the stored
run folder judged again disagrees, or when its verdict is not a pass.

The fault spacing_below_rule of section 4.9 on every built cell: one damaged
copy per cell (tests/cases/drc/spacing_below_rule_<cell>.yaml), all of them
checked in ONE kit run over one layout, with the at-rule copy of a cell and
the Metal1 test patterns (a space and a width one grid step below M1.b and
M1.a, and both exactly at the rules) in the same run: each damaged copy must
show its rule inside its own placed box, each at-rule copy none.

The gate's negative cases, on copies of a clean run folder, each for the
one-layout judge and the combined judge: a cut layout; a wrong top cell; a
missing, a garbled and a contradicted result database; run output that did
not finish or logged an error; decks that ran with another thread count than
the gate's one; a stored run folder whose recorded exit code is not 0 or is
missing; a run past its time limit (killed with its process group); a
missing kit script and a missing tool; an item outside every target; a
target missing from the combined layout; the kit's status disagreeing with
the items; a verdict file older than its layout."""
from __future__ import annotations

import json
import os
import re
import shutil
from pathlib import Path

import pytest
import yaml

from iltri import drc
from iltri.cells import CELLS
from iltri.layout import compile_cell
from iltri.lef import kit_grid_dbu
from iltri.tech import LAYERS, RULES, template, um2dbu

CASES = Path(__file__).parent / "cases" / "drc"
TARGETS = drc.targets()
MODES = ["single", "combined"]


# --- the build's verdict file ---------------------------------------------------
@pytest.fixture(scope="module")
def build_report():
    return drc.check_report(drc.BUILD / "reports" / drc.REPORT_JSON, TARGETS)


def test_build_verdict_file(build_report):
    data, probs = build_report
    assert not probs[""], probs[""]
    assert data["run"]["complete"] and not data["run"]["reasons"], data["run"]
    assert sorted(data["targets"]) == sorted(t for _, t in TARGETS)


@pytest.mark.parametrize("gds,top", TARGETS, ids=[t for _, t in TARGETS])
def test_target_clean(gds, top, build_report):
    data, probs = build_report
    assert not probs[""], probs[""]
    assert not probs[top], probs[top]
    t = data["targets"][top]
    assert t["passed"] and not t["reasons"] and not t["violations"], t["line"]


def test_build_run_folder_agrees(build_report):
    """The stored run folder, judged again, gives the verdicts of the file."""
    data, probs = build_report
    assert not probs[""], probs[""]
    names = [t for _, t in TARGETS]
    res = drc.judge_combined_folder(data["run_dir"], data["gds"]["path"], data["top"], names)
    assert res.run.reasons == data["run"]["reasons"], res.lines()
    for n in names:
        assert res.targets[n].passed == data["targets"][n]["passed"], res.targets[n].line()
        assert res.targets[n].violations == data["targets"][n]["violations"], res.targets[n].line()


# --- the verdict file's own checks, on copies --------------------------------------
@pytest.fixture
def fake_report(tmp_path):
    """A verdict file for one target whose layout is a fresh copy of a built
    one, with the combined layout beside it: fresh, so it has no problems."""
    gds_src, top = TARGETS[0]
    assert gds_src.is_file(), f"{gds_src} not built"
    gds = tmp_path / gds_src.name
    shutil.copy(gds_src, gds)
    comb = tmp_path / f"{drc.COMBINED_TOP}.gds"
    comb.write_bytes(b"combined")
    data = {"gds": {"path": str(comb), "sha256": drc.sha256(comb)}, "top": drc.COMBINED_TOP,
            "run_dir": str(tmp_path / "run"), "passed": True,
            "run": {"complete": True, "rc": 0, "reasons": [], "violations": {}},
            "targets": {top: {"gds": str(gds.resolve()), "top": top, "sha256": drc.sha256(gds),
                              "passed": True, "violations": {}, "reasons": [], "line": ""}}}
    rep = tmp_path / "drc.json"
    rep.write_text(json.dumps(data))
    return rep, [(gds, top)], data


def _problems(rep, expected):
    return [p for ps in drc.check_report(rep, expected)[1].values() for p in ps]


def test_fresh_fake_report_has_no_problem(fake_report):
    rep, expected, _ = fake_report
    assert _problems(rep, expected) == []


def test_missing_verdict_file_fails(fake_report):
    rep, expected, _ = fake_report
    rep.unlink()
    assert any("missing" in p for p in _problems(rep, expected))


def test_garbled_verdict_file_fails(fake_report):
    rep, expected, _ = fake_report
    rep.write_text(rep.read_text()[:40])
    assert any("parse" in p for p in _problems(rep, expected))


def test_verdict_file_without_target_fails(fake_report):
    rep, expected, data = fake_report
    data["targets"] = {}
    rep.write_text(json.dumps(data))
    _, probs = drc.check_report(rep, expected)
    assert any("not in the verdict file" in p for p in probs[expected[0][1]]), probs


def test_verdict_older_than_gds_fails(fake_report):
    rep, expected, _ = fake_report
    gds = expected[0][0]
    t = gds.stat().st_mtime
    os.utime(rep, (t - 10, t - 10))
    _, probs = drc.check_report(rep, expected)
    assert any(f"older than {gds}" in p for p in probs[""]), probs


def test_gds_older_than_its_stick_fails(fake_report):
    """A layout step that failed and left an old layout: the layout is older
    than its cell's stick file, and its verdict must not count."""
    rep, expected, _ = fake_report
    gds, top = expected[0]
    stick = next(p for p in drc.target_sources(top) if p.suffix == ".stick")
    t = stick.stat().st_mtime
    os.utime(gds, (t - 10, t - 10))
    _, probs = drc.check_report(rep, expected)
    assert any("older than its source" in p and stick.name in p for p in probs[top]), probs


def test_changed_gds_fails(fake_report):
    rep, expected, _ = fake_report
    gds, top = expected[0]
    gds.write_bytes(gds.read_bytes() + b"\0")
    t = rep.stat().st_mtime
    os.utime(gds, (t - 1, t - 1))
    _, probs = drc.check_report(rep, expected)
    assert any("changed" in p for p in probs[top]), probs


# --- Metal1 test patterns and the damaged copies of every built cell -----------------
def _case(name: str) -> dict:
    return yaml.safe_load((CASES / f"{name}.yaml").read_text())


def _draw(case: dict, path: Path) -> str:
    """Two parallel Metal1 lines at the M1.a width and the M1.b space, then the
    case's patch (edges moved by kit grid steps). Returns the top cell."""
    import klayout.db as kdb

    w, s = um2dbu(RULES["M1.a_width"]), um2dbu(RULES["M1.b_space"])
    length = um2dbu(case["length_um"])
    lines = {"lower": [0, 0, length, w], "upper": [0, w + s, length, 2 * w + s]}
    patch = dict(case["patch"])
    if patch:
        box = lines[patch.pop("line")]
        for key, steps in patch.items():
            box[{"y0_steps": 1, "y1_steps": 3}[key]] += steps * kit_grid_dbu()
    ly = kdb.Layout()
    ly.dbu = 0.001
    top = ly.create_cell(case["top"])
    m1 = ly.layer(*LAYERS["Metal1"])
    for box in lines.values():
        top.shapes(m1).insert(kdb.Box(*box))
    ly.write(str(path))
    return case["top"]


def _patch_beside_rail(case: dict, src: Path, dst: Path) -> None:
    """Copy a built TAP|cell|TAP layout, adding a Metal1 line of the case's
    size above the VSS rail at the M1.b space plus the case's grid steps,
    within the span of the cell (the middle instance), at the first place
    along the rail where no other Metal1 comes within the M1.e space of it."""
    import klayout.db as kdb

    p = case["patch"]
    g = kit_grid_dbu()
    ly = kdb.Layout()
    ly.read(str(src))
    top = ly.cell(case["top"])
    assert top is not None, f"{src}: no {case['top']}"
    x_cell = um2dbu(compile_cell("iltri_tap").width)
    insts = [i for i in top.each_inst()
             if ly.cell(i.cell_index).name == case["cell"] and i.trans.disp.x == x_cell]
    assert len(insts) == 1, f"{src}: {case['cell']} not once at x={x_cell} dbu"
    x_end = x_cell + um2dbu(compile_cell(case["cell"]).width)
    li = ly.layer(*LAYERS["Metal1"])
    m1 = kdb.Region(top.begin_shapes_rec(li)).merged()
    rail_top = um2dbu(template().rail_w) // 2
    w, length = um2dbu(p["width_um"]), um2dbu(p["length_um"])
    y0 = rail_top + um2dbu(RULES["M1.b_space"]) + p["space_steps"] * g
    clear = um2dbu(RULES["M1.e_space_wide"])
    x0 = x_cell
    while x0 + length <= x_end:
        keep_out = kdb.Region(kdb.Box(x0 - clear, rail_top + 1, x0 + length + clear, y0 + w + clear))
        if (keep_out & m1).is_empty():
            top.shapes(li).insert(kdb.Box(x0, y0, x0 + length, y0 + w))
            ly.write(str(dst))
            return
        x0 += g
    raise AssertionError(f"{case['cell']}: no free place beside the VSS rail")


def fault_name(cell: str) -> str:
    return f"spacing_below_rule_{cell}"


PATTERNS = ["m1_at_rule", "spacing_below_rule", "width_below_rule"]
AT_RULE_CELL = "spacing_at_rule_cell"


@pytest.fixture(scope="module")
def fault_run(tmp_path_factory):
    """ONE kit run over one layout of: the damaged copy of every built cell,
    the at-rule copy, and the Metal1 test patterns. Returns (result, cases,
    problems met while making a copy, by target name)."""
    d = tmp_path_factory.mktemp("drc_faults")
    items, cases, errors = [], {}, {}
    for name in [fault_name(c) for c in CELLS] + [AT_RULE_CELL]:
        try:
            case = _case(name)
            src = Path(drc.BUILD) / "gds" / f"{case['top']}.gds"
            assert src.is_file(), f"{src} not built"
            dst = d / f"{name}.gds"
            _patch_beside_rail(case, src, dst)
        except (OSError, AssertionError, KeyError, TypeError) as exc:
            errors[name] = f"{type(exc).__name__}: {exc}"
            continue
        cases[name] = case
        items.append((name, dst, case["top"]))
    for name in PATTERNS:
        case = _case(name)
        gds = d / f"{name}.gds"
        cases[name] = case
        items.append((name, gds, _draw(case, gds)))
    res = drc.run_combined(items, d / "combined")
    print("\n".join(res.lines()))
    return res, cases, errors


@pytest.mark.parametrize("cell", CELLS, ids=[fault_name(c) for c in CELLS])
def test_spacing_fault_caught(cell, fault_run):
    """Fault spacing_below_rule on this cell: its damaged copy, checked in the
    one combined run, shows M1.b (and nothing else) inside its own box."""
    res, cases, errors = fault_run
    name = fault_name(cell)
    assert name not in errors, f"{cell}: damaged copy not made: {errors.get(name)}"
    assert not res.run.reasons, "\n".join(res.lines())
    v = res.targets[name]
    expect = cases[name]["expect_rules"]
    assert expect, f"{name}: a fault case must expect a rule"
    assert not v.passed, f"{cell}: damaged copy not caught: {v.line()}"
    assert all(v.violations.get(r, 0) >= 1 for r in expect), f"{cell}: {v.line()}"
    assert sorted(v.violations) == sorted(expect), f"{cell}: {v.line()}"


def test_spacing_at_rule_passes(fault_run):
    """The same line exactly at M1.b, in the same run as the damaged copies."""
    res, cases, errors = fault_run
    assert AT_RULE_CELL not in errors, errors.get(AT_RULE_CELL)
    assert not res.run.reasons and res.run.rc == 1, "\n".join(res.lines())
    v = res.targets[AT_RULE_CELL]
    assert cases[AT_RULE_CELL]["expect_rules"] == []
    assert v.passed and v.violations == {}, v.line()


def test_at_rule_passes(fault_run):
    res, _, _ = fault_run
    v = res.targets["m1_at_rule"]
    assert v.passed and v.violations == {}, v.line()


@pytest.mark.parametrize("name", ["spacing_below_rule", "width_below_rule"])
def test_below_rule_fails(name, fault_run):
    res, cases, _ = fault_run
    assert not res.run.reasons, "\n".join(res.lines())
    v = res.targets[name]
    assert not v.passed, v.line()
    assert sorted(v.violations) == sorted(cases[name]["expect_rules"]), v.line()


def test_fault_run_items_all_placed(fault_run):
    """Every item of the combined run lies in one target's box: the targets'
    counts add up to the run's."""
    res, _, _ = fault_run
    total = {}
    for v in res.targets.values():
        for r, n in v.violations.items():
            total[r] = total.get(r, 0) + n
    assert total == res.run.violations, "\n".join(res.lines())


def test_every_case_file_is_marked():
    """Each case file opens by saying what it is (a deliberate test bug or not)."""
    files = sorted(CASES.glob("*.yaml"))
    assert files
    for f in files:
        first = f.read_text().splitlines()[0]
        assert first.startswith(("# Deliberate test bug", "# Test case, not a bug")), f.name
        if first.startswith("# Deliberate"):
            assert _case(f.stem)["expect_rules"], f.name


# --- a clean combined run of two targets, the base of the negative cases -------------
CLEAN_NAMES = ["m1_at_rule_a", "m1_at_rule_b"]


@pytest.fixture(scope="module")
def clean_run(tmp_path_factory):
    """One kit run on a combined layout of two copies of the at-rule pattern."""
    d = tmp_path_factory.mktemp("drc_clean")
    pat = d / "m1_pair.gds"
    top = _draw(_case("m1_at_rule"), pat)
    res = drc.run_combined([(n, pat, top) for n in CLEAN_NAMES], d / "combined")
    return Path(res.run.target), res.run.top, res


def test_clean_combined_run_passes(clean_run):
    _, _, res = clean_run
    assert res.passed, "\n".join(res.lines())
    assert res.run.rc == 0 and res.run.violations == {}
    assert res.wall_s > 0 and res.cpu_s > 0


class _Seen:
    """One outcome of either judge, in one shape."""

    def __init__(self, passed, reasons, violations, line, targets=None):
        self.passed, self.reasons, self.violations = passed, reasons, violations
        self._line, self.targets = line, targets or {}

    def line(self):
        return self._line


def _judge(mode: str, run: Path, gds: Path, top: str, rc: int | None = 0,
           names=None) -> _Seen:
    if mode == "single":
        v = drc.judge(drc.Verdict(target=str(gds), top=top, rc=rc), run, gds)
        return _Seen(v.passed, v.reasons, v.violations, v.line())
    r = drc.judge_combined(drc.Verdict(target=str(gds), top=top, rc=rc, run_dir=str(run)),
                           run, gds, names or CLEAN_NAMES)
    if r.run.reasons:    # a failed run fails every target
        assert not any(t.passed for t in r.targets.values()), r.lines()
    return _Seen(r.passed, r.run.reasons + [x for t in r.targets.values() for x in t.reasons],
                 r.run.violations, "\n".join(r.lines()), r.targets)


def _copy_run(clean_run, tmp_path) -> tuple[Path, Path, str]:
    gds, top, res = clean_run
    run = tmp_path / "run"
    shutil.copytree(res.run.run_dir, run)
    assert (run / f"{gds.stem}_{top}_full.lyrdb").is_file()
    return run, gds, top


def _judge_copy(clean_run, tmp_path, damage, mode="single") -> _Seen:
    """Copy the clean run folder, damage the copy, judge it with exit code 0."""
    run, gds, top = _copy_run(clean_run, tmp_path)
    damage(run, run / f"{gds.stem}_{top}_full.lyrdb")
    return _judge(mode, run, gds, top)


@pytest.mark.parametrize("mode", MODES)
def test_copy_of_clean_run_passes(mode, clean_run, tmp_path):
    v = _judge_copy(clean_run, tmp_path, lambda run, lyrdb: None, mode)
    assert v.passed, v.line()


@pytest.mark.parametrize("mode", MODES)
def test_missing_lyrdb_fails(mode, clean_run, tmp_path):
    v = _judge_copy(clean_run, tmp_path, lambda run, lyrdb: lyrdb.unlink(), mode)
    assert not v.passed and "missing" in " ".join(v.reasons), v.line()


@pytest.mark.parametrize("mode", MODES)
def test_garbled_lyrdb_fails(mode, clean_run, tmp_path):
    def cut(run, lyrdb):
        text = lyrdb.read_text()
        lyrdb.write_text(text[: len(text) // 2])
    v = _judge_copy(clean_run, tmp_path, cut, mode)
    assert not v.passed and "parse" in " ".join(v.reasons), v.line()


@pytest.mark.parametrize("mode", MODES)
def test_lyrdb_without_items_section_fails(mode, clean_run, tmp_path):
    def cut(run, lyrdb):
        text, n = re.subn(r"<items\s*/>|<items>\s*</items>", "", lyrdb.read_text())
        assert n == 1
        lyrdb.write_text(text)
    v = _judge_copy(clean_run, tmp_path, cut, mode)
    assert not v.passed and "<items>" in " ".join(v.reasons), v.line()


def _item(rule: str, cell: str, value: str | None) -> str:
    vals = f"<values><value>{value}</value></values>" if value else ""
    return (f"<item><tags/><category>'{rule}'</category><cell>{cell}</cell>"
            f"<visited>false</visited><multiplicity>1</multiplicity>{vals}</item>")


def _add_items(lyrdb: Path, *items: str) -> None:
    text, n = re.subn(r"<items\s*/>|<items>\s*</items>", "<items>" + "".join(items) + "</items>",
                      lyrdb.read_text())
    assert n == 1
    lyrdb.write_text(text)


# An edge pair inside the at-rule pattern (its two lines face each other there).
INSIDE = "edge-pair: (0.5,0.16;1.5,0.16)|(1.5,0.34;0.5,0.34)"


@pytest.mark.parametrize("mode", MODES)
def test_item_against_exit_zero_fails(mode, clean_run, tmp_path):
    """A result database holding one violation while the run exited 0."""
    gds, top, _ = clean_run
    cell = top if mode == "single" else CLEAN_NAMES[0]
    v = _judge_copy(clean_run, tmp_path,
                    lambda run, lyrdb: _add_items(lyrdb, _item("M1.b", cell, INSIDE)), mode)
    assert not v.passed and v.violations == {"M1.b": 1}, v.line()
    assert "disagrees" in " ".join(v.reasons), v.line()


def _as_failed_run(run: Path, rules: list[str]) -> None:
    """Turn the copy's output into that of a run the kit judged failed: exit
    code 1, the kit's failure report naming `rules`, no clean line."""
    out = run / drc.OUT_NAME
    stamp = "17-Dec-2026 08:00:00 | ERROR   | "
    text = "\n".join(ln for ln in out.read_text().splitlines() if drc.KIT_CLEAN not in ln)
    report = "".join(stamp + s + "\n" for s in (
        "=" * 40, "❌ --- KLayout DRC Check Failed: Violations were detected in the layout. --- ❌",
        "=" * 40, "Violated rules are : {" + ", ".join(f"'{r}'" for r in rules) + "}"))
    text = text.replace("# exit code: 0", report + "# exit code: 1")
    out.write_text(text + "\n")


def test_item_in_one_target_fails_that_target_only(clean_run, tmp_path):
    """A complete run the kit judged failed, with its one item in the box of
    the first target: that target fails, naming the rule; the other passes."""
    run, gds, top = _copy_run(clean_run, tmp_path)
    _add_items(run / f"{gds.stem}_{top}_full.lyrdb", _item("M1.b", CLEAN_NAMES[0], INSIDE))
    _as_failed_run(run, ["M1.b"])
    res = drc.judge_combined_folder(run, gds, top, CLEAN_NAMES)
    assert res.run.rc == 1 and not res.run.reasons, res.lines()
    a, b = (res.targets[n] for n in CLEAN_NAMES)
    assert not a.passed and a.violations == {"M1.b": 1}, a.line()
    assert b.passed and b.violations == {}, b.line()
    assert not res.passed


def test_item_in_top_coordinates_is_placed(clean_run, tmp_path):
    """The same item given in the top's coordinates lands in the same target."""
    run, gds, top = _copy_run(clean_run, tmp_path)
    placed, why = drc.placements(gds, top)
    assert why is None, why
    dx, dy = (c * drc.DBU_UM for c in placed[CLEAN_NAMES[1]][1])
    value = f"edge-pair: ({0.5 + dx},{0.16 + dy};{1.5 + dx},{0.16 + dy})|({1.5 + dx},{0.34 + dy};{0.5 + dx},{0.34 + dy})"
    _add_items(run / f"{gds.stem}_{top}_full.lyrdb", _item("M1.b", top, value))
    _as_failed_run(run, ["M1.b"])
    res = drc.judge_combined_folder(run, gds, top, CLEAN_NAMES)
    assert not res.run.reasons, res.lines()
    assert res.targets[CLEAN_NAMES[0]].passed and not res.targets[CLEAN_NAMES[1]].passed, res.lines()


@pytest.mark.parametrize("where", ["far_away", "across_gap", "no_geometry", "unknown_cell"])
def test_item_outside_every_target_fails(where, clean_run, tmp_path):
    """An item outside every target's box (or that cannot be placed) fails the
    whole run, and with it every target, even though its rule is named."""
    run, gds, top = _copy_run(clean_run, tmp_path)
    placed, _ = drc.placements(gds, top)
    gap_y = (placed[CLEAN_NAMES[0]][0].top + 10) * drc.DBU_UM     # in the gap above target a
    item = {"far_away": _item("M1.b", top, "polygon: (-500,-500;-500,-499;-499,-499;-499,-500)"),
            "across_gap": _item("M1.b", top, f"edge: (0.5,0.1;0.5,{gap_y})"),
            "no_geometry": _item("M1.b", top, "float: 0.175"),
            "unknown_cell": _item("M1.b", "m1_pair", INSIDE)}[where]
    _add_items(run / f"{gds.stem}_{top}_full.lyrdb", item)
    _as_failed_run(run, ["M1.b"])
    res = drc.judge_combined_folder(run, gds, top, CLEAN_NAMES)
    assert res.run.reasons and not res.passed, res.lines()
    assert not any(t.passed for t in res.targets.values()), res.lines()


def test_kit_naming_other_rules_fails(clean_run, tmp_path):
    """Exit 1 with an item of M1.b while the kit names M1.a: the run fails."""
    run, gds, top = _copy_run(clean_run, tmp_path)
    _add_items(run / f"{gds.stem}_{top}_full.lyrdb", _item("M1.b", CLEAN_NAMES[0], INSIDE))
    _as_failed_run(run, ["M1.a"])
    res = drc.judge_combined_folder(run, gds, top, CLEAN_NAMES)
    assert any("names violated rules" in r for r in res.run.reasons), res.lines()
    assert not any(t.passed for t in res.targets.values())


def test_exit_one_without_items_fails(clean_run, tmp_path):
    run, gds, top = _copy_run(clean_run, tmp_path)
    _as_failed_run(run, ["M1.b"])
    res = drc.judge_combined_folder(run, gds, top, CLEAN_NAMES)
    assert any("disagrees" in r for r in res.run.reasons), res.lines()
    assert not any(t.passed for t in res.targets.values())


def test_target_missing_from_combined_layout_fails(clean_run, tmp_path):
    """The combined layout lacks one asked-for target: that target fails."""
    import klayout.db as kdb

    run, gds, top = _copy_run(clean_run, tmp_path)
    ly = kdb.Layout()
    ly.read(str(gds))
    gone = CLEAN_NAMES[1]
    for inst in list(ly.cell(top).each_inst()):
        if ly.cell(inst.cell_index).name == gone:
            inst.delete()
    ly.cell(gone).delete()
    cut = tmp_path / gds.name
    ly.write(str(cut))
    res = drc.judge_combined_folder(run, cut, top, CLEAN_NAMES)
    assert not res.targets[gone].passed and "missing" in " ".join(res.targets[gone].reasons), res.lines()
    assert not res.passed


def test_target_not_asked_for_fails(clean_run, tmp_path):
    run, gds, top = _copy_run(clean_run, tmp_path)
    res = drc.judge_combined_folder(run, gds, top, CLEAN_NAMES[:1])
    assert res.run.reasons and not res.passed, res.lines()


def test_targets_too_close_fail(clean_run, tmp_path, monkeypatch):
    """Targets placed closer than GAP_UM could see each other: the run fails."""
    run, gds, top = _copy_run(clean_run, tmp_path)
    monkeypatch.setattr(drc, "GAP_UM", drc.GAP_UM * 100)
    res = drc.judge_combined_folder(run, gds, top, CLEAN_NAMES)
    assert any("closer than" in r for r in res.run.reasons), res.lines()


@pytest.mark.parametrize("mode", MODES)
def test_unfinished_run_output_fails(mode, clean_run, tmp_path):
    def cut(run, lyrdb):
        out = run / drc.OUT_NAME
        out.write_text(out.read_text().split(drc.DECKS_DONE[1])[0])
    v = _judge_copy(clean_run, tmp_path, cut, mode)
    assert not v.passed, v.line()


@pytest.mark.parametrize("mode", MODES)
def test_logged_error_against_exit_zero_fails(mode, clean_run, tmp_path):
    """run_drc.py logs, for example, a partial result database it could not
    merge and skipped; with exit code 0 that must not pass."""
    def add(run, lyrdb):
        out = run / drc.OUT_NAME
        out.write_text(out.read_text() + "17-Dec-2026 08:00:00 | ERROR   | Error parsing "
                       "'m1_pair_m1_pair_sg13g2_maximal.lyrdb': no element found. Skipping.\n")
    v = _judge_copy(clean_run, tmp_path, add, mode)
    assert not v.passed and "logged an error" in " ".join(v.reasons), v.line()


def test_logged_error_beside_kit_failure_fails(clean_run, tmp_path):
    """With exit 1, a skipped partial result database could hide the items of
    a deck: an error line besides the kit's failure report fails the run."""
    run, gds, top = _copy_run(clean_run, tmp_path)
    _add_items(run / f"{gds.stem}_{top}_full.lyrdb", _item("M1.b", CLEAN_NAMES[0], INSIDE))
    _as_failed_run(run, ["M1.b"])
    out = run / drc.OUT_NAME
    out.write_text(out.read_text().replace(
        "# exit code: 1", "17-Dec-2026 08:00:00 | ERROR   | Error parsing 'x_sg13g2_maximal.lyrdb': "
        "no element found. Skipping.\n# exit code: 1"))
    res = drc.judge_combined_folder(run, gds, top, CLEAN_NAMES)
    assert any("logged an error" in r for r in res.run.reasons), res.lines()
    assert not any(t.passed for t in res.targets.values())


def _cut_copy(clean_run, tmp_path) -> Path:
    gds, _, _ = clean_run
    src = Path(drc.BUILD) / "gds" / "iltri_tap_wrap.gds"
    cut = tmp_path / "cut.gds"
    data = (src if src.is_file() else gds).read_bytes()
    cut.write_bytes(data[: len(data) // 2])
    return cut


def test_cut_layout_fails(clean_run, tmp_path):
    cut = _cut_copy(clean_run, tmp_path)
    v = drc.run_drc(cut, "iltri_tap_wrap", tmp_path / "run")
    assert not v.passed and v.reasons, v.line()


def test_cut_layout_fails_combined(clean_run, tmp_path):
    """A target whose layout does not read fails the combined run (no kit run)."""
    gds, _, _ = clean_run
    cut = _cut_copy(clean_run, tmp_path)
    pat = tmp_path / "m1_pair.gds"
    _draw(_case("m1_at_rule"), pat)
    res = drc.run_combined([("ok", pat, "m1_pair"), ("cut", cut, "iltri_tap_wrap")], tmp_path / "w")
    assert not res.passed and not any(t.passed for t in res.targets.values()), res.lines()
    assert not (tmp_path / "w" / "run").exists()


def test_wrong_top_fails(clean_run, tmp_path):
    gds, _, _ = clean_run
    v = drc.run_drc(gds, "no_such_top", tmp_path / "run")
    assert not v.passed, v.line()
    pat = tmp_path / "m1_pair.gds"
    _draw(_case("m1_at_rule"), pat)
    res = drc.run_combined([("t", pat, "no_such_top")], tmp_path / "w")
    assert not res.passed and "no_such_top" in " ".join(res.run.reasons), res.lines()


def _launch_fails(mode, clean_run, tmp_path) -> _Seen:
    gds, top, _ = clean_run
    if mode == "single":
        v = drc.run_drc(gds, top, tmp_path / "run")
        return _Seen(v.passed, v.reasons, v.violations, v.line())
    pat = tmp_path / "m1_pair.gds"
    _draw(_case("m1_at_rule"), pat)
    r = drc.run_combined([(n, pat, "m1_pair") for n in CLEAN_NAMES], tmp_path / "w")
    assert not any(t.passed for t in r.targets.values()), r.lines()
    return _Seen(r.passed, r.run.reasons, r.run.violations, "\n".join(r.lines()))


@pytest.mark.parametrize("mode", MODES)
def test_missing_kit_script_fails(mode, clean_run, tmp_path, monkeypatch):
    (tmp_path / "kit" / "ihp-sg13g2").mkdir(parents=True)   # a kit tree without run_drc.py
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "kit"))
    v = _launch_fails(mode, clean_run, tmp_path)
    assert not v.passed and "run_drc.py" in " ".join(v.reasons), v.line()


@pytest.mark.parametrize("mode", MODES)
def test_missing_tool_fails(mode, clean_run, tmp_path, monkeypatch):
    monkeypatch.setenv("PYTHON_EXE", str(tmp_path / "no_python"))
    v = _launch_fails(mode, clean_run, tmp_path)
    assert not v.passed and "PYTHON_EXE" in " ".join(v.reasons), v.line()


# --- one KLayout thread, the recorded exit code, the time-out ------------------
def test_runs_with_one_thread(clean_run):
    """The kit's own thread option is passed and each deck reports using it."""
    _, _, res = clean_run
    text = (Path(res.run.run_dir) / drc.OUT_NAME).read_text()
    assert f"--density_thr={drc.THREADS}" in text.splitlines()[0]
    assert [int(n) for n in drc.THREADS_RE.findall(text)] == [drc.THREADS] * len(drc.DECKS_DONE)


@pytest.mark.parametrize("mode", MODES)
@pytest.mark.parametrize("change", ["more", "fewer", "missing"])
def test_other_thread_count_fails(change, mode, clean_run, tmp_path):
    """A deck that ran with one thread more or fewer than THREADS, or did not say."""
    def edit(run, lyrdb):
        out = run / drc.OUT_NAME
        pat, new = {"more": (r"(?mi)^(.*KLayout will use )\d+( thread)", rf"\g<1>{drc.THREADS + 1}\g<2>"),
                    "fewer": (r"(?mi)^(.*KLayout will use )\d+( thread)", rf"\g<1>{drc.THREADS - 1}\g<2>"),
                    "missing": (r"(?mi)^.*KLayout will use \d+ thread.*$", "")}[change]
        text, n = re.subn(pat, new, out.read_text(), count=1)
        assert n == 1
        out.write_text(text)
    v = _judge_copy(clean_run, tmp_path, edit, mode)
    assert not v.passed and "threads" in " ".join(v.reasons), v.line()


@pytest.mark.parametrize("mode", MODES)
@pytest.mark.parametrize("change", ["none", "exit_1", "missing", "twice"])
def test_judge_folder_reads_recorded_exit(change, mode, clean_run, tmp_path):
    """A stored run folder is judged with the exit code recorded at the end of
    its output: 0 passes; 1, none or two recorded codes fail."""
    run, gds, top = _copy_run(clean_run, tmp_path)
    out = run / drc.OUT_NAME
    text = out.read_text()
    assert text.rstrip().endswith("# exit code: 0")
    new = {"none": text, "exit_1": text.replace("# exit code: 0", "# exit code: 1"),
           "missing": text.replace("# exit code: 0", ""),
           "twice": text + "# exit code: 0\n"}[change]
    out.write_text(new)
    if mode == "single":
        passed = drc.judge_folder(run, gds, top).passed
    else:
        res = drc.judge_combined_folder(run, gds, top, CLEAN_NAMES)
        passed = res.passed
        assert all(t.passed == passed for t in res.targets.values()), res.lines()
    assert passed == (change == "none"), change


def test_timeout_kills_process_group(tmp_path):
    """A time-out kills the launched program and the child it started."""
    import sys
    import time
    pid_file = tmp_path / "child.pid"
    prog = ("import subprocess, sys, time; "
            "c = subprocess.Popen([sys.executable, '-c', 'import time; time.sleep(600)']); "
            f"open({str(pid_file)!r}, 'w').write(str(c.pid)); time.sleep(600)")
    with pytest.raises(TimeoutError):
        drc.run_in_group([sys.executable, "-c", prog], tmp_path, tmp_path / "out.txt", 3,
                         env=dict(os.environ))
    child = int(pid_file.read_text())
    for _ in range(50):                       # the orphan is reaped by init: wait for it
        stat = Path(f"/proc/{child}/stat")
        if not stat.is_file() or stat.read_text().split(") ")[1].startswith("Z"):
            break
        time.sleep(0.1)
    else:
        raise AssertionError(f"child {child} of the timed-out program still runs")
    assert "process group killed" in (tmp_path / "out.txt").read_text()


@pytest.mark.parametrize("mode", MODES)
def test_run_timeout_fails(mode, clean_run, tmp_path, monkeypatch):
    monkeypatch.setattr(drc, "HANG_GUARD_S", 1)
    v = _launch_fails(mode, clean_run, tmp_path)
    assert not v.passed and "killed with its process group" in " ".join(v.reasons), v.line()
