"""The DRC gate (Iltri specification, section 4.1) on the build's targets, and
the cases that must fail it: the fault spacing_below_rule of section 4.9 (a
Metal1 space, and a Metal1 width, one grid step below the kit's M1.b and M1.a
rules, in a test pattern and beside the VSS rail of a built cell) beside the
same shapes exactly at the rules, which must pass; a cut layout; a wrong top
cell; a missing, a garbled and a contradicted result database; run output that
did not finish or logged an error; decks that ran with another thread count
than the gate's one; a stored run folder whose recorded exit code is not 0 or
is missing; a run past its time limit (killed with its process group); a
missing kit script and a missing tool."""
from __future__ import annotations

import re
import shutil
from pathlib import Path

import pytest
import yaml

from iltri import drc
from iltri.lef import kit_grid_dbu
from iltri.tech import LAYERS, RULES, template, um2dbu

CASES = Path(__file__).parent / "cases" / "drc"


# --- the build's targets -------------------------------------------------------
@pytest.mark.parametrize("gds,top", drc.targets(), ids=[t for _, t in drc.targets()])
def test_target_clean(gds, top, tmp_path):
    assert gds.is_file(), f"{gds} not built (run `python3 -m iltri.layout`)"
    v = drc.run_drc(gds, top, tmp_path / "run")
    assert v.passed, v.line()


# --- a pattern at the rules and the patches of the case files ----------------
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


@pytest.fixture(scope="module")
def clean_run(tmp_path_factory):
    """One kit run on the at-rule pattern, shared by the result-database cases."""
    d = tmp_path_factory.mktemp("drc_at_rule")
    gds = d / "m1_pair.gds"
    top = _draw(_case("m1_at_rule"), gds)
    return gds, top, drc.run_drc(gds, top, d / "run")


def test_at_rule_passes(clean_run):
    _, _, v = clean_run
    assert v.passed, v.line()
    assert v.rc == 0 and v.violations == {}


@pytest.mark.parametrize("name", ["spacing_below_rule", "width_below_rule"])
def test_below_rule_fails(name, tmp_path):
    case = _case(name)
    gds = tmp_path / "m1_pair.gds"
    top = _draw(case, gds)
    v = drc.run_drc(gds, top, tmp_path / "run")
    assert not v.passed, v.line()
    assert sorted(v.violations) == sorted(case["expect_rules"]), v.line()


# --- the same fault on a built cell between its taps --------------------------
CELL_CASES = ["spacing_below_rule_cell", "spacing_at_rule_cell"]
SCAN_STEPS = 4000   # positions tried along the rail, one grid step apart


def _patch_beside_rail(case: dict, src: Path, dst: Path) -> None:
    """Copy a built layout, adding a Metal1 line of the M1.a width above the
    VSS rail at the M1.b space plus the case's grid steps, at the first place
    along the rail where no other Metal1 comes within the M1.e space of it."""
    import klayout.db as kdb

    p = case["patch"]
    g = kit_grid_dbu()
    ly = kdb.Layout()
    ly.read(str(src))
    top = ly.cell(case["top"])
    li = ly.layer(*LAYERS["Metal1"])
    m1 = kdb.Region(top.begin_shapes_rec(li)).merged()
    rail_top = um2dbu(template().rail_w) // 2
    w, length = um2dbu(RULES["M1.a_width"]), um2dbu(p["length_um"])
    y0 = rail_top + um2dbu(RULES["M1.b_space"]) + p["space_steps"] * g
    clear = um2dbu(RULES["M1.e_space_wide"])
    span = m1.bbox()   # the rails run over the whole row
    for k in range(SCAN_STEPS):
        x0 = span.left + clear + k * g
        if x0 + length + clear > span.right:
            break
        keep_out = kdb.Region(kdb.Box(x0 - clear, rail_top + 1, x0 + length + clear, y0 + w + clear))
        if (keep_out & m1).is_empty():
            top.shapes(li).insert(kdb.Box(x0, y0, x0 + length, y0 + w))
            ly.write(str(dst))
            return
    raise AssertionError(f"{case['top']}: no free place beside the VSS rail")


@pytest.mark.parametrize("name", CELL_CASES)
def test_cell_case(name, tmp_path):
    case = _case(name)
    src = Path(drc.BUILD) / "gds" / f"{case['top']}.gds"
    assert src.is_file(), f"{src} not built"
    gds = tmp_path / src.name
    _patch_beside_rail(case, src, gds)
    v = drc.run_drc(gds, case["top"], tmp_path / "run")
    assert v.passed == (not case["expect_rules"]), v.line()
    assert sorted(v.violations) == sorted(case["expect_rules"]), v.line()


def test_every_case_file_is_marked():
    """Each case file opens by saying what it is (a deliberate test bug or not)."""
    files = sorted(CASES.glob("*.yaml"))
    assert files
    for f in files:
        first = f.read_text().splitlines()[0]
        assert first.startswith(("# Deliberate test bug", "# Test case, not a bug")), f.name


def test_cut_layout_fails(clean_run, tmp_path):
    gds, top, _ = clean_run
    cut = tmp_path / "m1_pair.gds"
    data = gds.read_bytes()
    cut.write_bytes(data[: len(data) // 2])
    v = drc.run_drc(cut, top, tmp_path / "run")
    assert not v.passed and v.reasons, v.line()


def test_wrong_top_fails(clean_run, tmp_path):
    gds, _, _ = clean_run
    v = drc.run_drc(gds, "no_such_top", tmp_path / "run")
    assert not v.passed, v.line()


def _judge_copy(clean_run, tmp_path, damage) -> drc.Verdict:
    """Copy the clean run folder, damage the copy, judge it with exit code 0."""
    gds, top, v0 = clean_run
    run = tmp_path / "run"
    shutil.copytree(v0.run_dir, run)
    lyrdb = run / f"{gds.stem}_{top}_full.lyrdb"
    assert lyrdb.is_file()
    damage(run, lyrdb)
    return drc.judge(drc.Verdict(target=str(gds), top=top, rc=0), run, gds)


def test_copy_of_clean_run_passes(clean_run, tmp_path):
    v = _judge_copy(clean_run, tmp_path, lambda run, lyrdb: None)
    assert v.passed, v.line()


def test_missing_lyrdb_fails(clean_run, tmp_path):
    v = _judge_copy(clean_run, tmp_path, lambda run, lyrdb: lyrdb.unlink())
    assert not v.passed and "missing" in " ".join(v.reasons), v.line()


def test_garbled_lyrdb_fails(clean_run, tmp_path):
    def cut(run, lyrdb):
        text = lyrdb.read_text()
        lyrdb.write_text(text[: len(text) // 2])
    v = _judge_copy(clean_run, tmp_path, cut)
    assert not v.passed and "parse" in " ".join(v.reasons), v.line()


def test_item_against_exit_zero_fails(clean_run, tmp_path):
    """A result database holding one violation while the run exited 0."""
    item = ("<items><item><tags/><category>'M1.b'</category><cell>m1_pair</cell>"
            "<visited>false</visited><multiplicity>1</multiplicity></item></items>")

    def add(run, lyrdb):
        text, n = re.subn(r"<items\s*/>|<items>\s*</items>", item, lyrdb.read_text())
        assert n == 1
        lyrdb.write_text(text)
    v = _judge_copy(clean_run, tmp_path, add)
    assert not v.passed and v.violations == {"M1.b": 1}, v.line()


def test_unfinished_run_output_fails(clean_run, tmp_path):
    def cut(run, lyrdb):
        out = run / drc.OUT_NAME
        out.write_text(out.read_text().split(drc.DECKS_DONE[1])[0])
    v = _judge_copy(clean_run, tmp_path, cut)
    assert not v.passed, v.line()


def test_logged_error_against_exit_zero_fails(clean_run, tmp_path):
    """run_drc.py logs, for example, a partial result database it could not
    merge and skipped; with exit code 0 that must not pass."""
    def add(run, lyrdb):
        out = run / drc.OUT_NAME
        out.write_text(out.read_text() + "17-Dec-2026 08:00:00 | ERROR   | Error parsing "
                       "'m1_pair_m1_pair_sg13g2_maximal.lyrdb': no element found. Skipping.\n")
    v = _judge_copy(clean_run, tmp_path, add)
    assert not v.passed and "logged an error" in " ".join(v.reasons), v.line()


def test_missing_kit_script_fails(clean_run, tmp_path, monkeypatch):
    gds, top, _ = clean_run
    (tmp_path / "kit" / "ihp-sg13g2").mkdir(parents=True)   # a kit tree without run_drc.py
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "kit"))
    v = drc.run_drc(gds, top, tmp_path / "run")
    assert not v.passed and "run_drc.py" in " ".join(v.reasons), v.line()


def test_missing_tool_fails(clean_run, tmp_path, monkeypatch):
    gds, top, _ = clean_run
    monkeypatch.setenv("PYTHON_EXE", str(tmp_path / "no_python"))
    v = drc.run_drc(gds, top, tmp_path / "run")
    assert not v.passed and "PYTHON_EXE" in " ".join(v.reasons), v.line()


# --- one KLayout thread, the recorded exit code, the time-out ------------------
def test_runs_with_one_thread(clean_run):
    """The kit's own thread option is passed and each deck reports using it."""
    _, _, v = clean_run
    text = (Path(v.run_dir) / drc.OUT_NAME).read_text()
    assert f"--density_thr={drc.THREADS}" in text.splitlines()[0]
    assert [int(n) for n in drc.THREADS_RE.findall(text)] == [drc.THREADS] * len(drc.DECKS_DONE)


@pytest.mark.parametrize("change", ["more", "fewer", "missing"])
def test_other_thread_count_fails(change, clean_run, tmp_path):
    """A deck that ran with one thread more or fewer than THREADS, or did not say."""
    def edit(run, lyrdb):
        out = run / drc.OUT_NAME
        pat, new = {"more": (r"(?mi)^(.*KLayout will use )\d+( thread)", rf"\g<1>{drc.THREADS + 1}\g<2>"),
                    "fewer": (r"(?mi)^(.*KLayout will use )\d+( thread)", rf"\g<1>{drc.THREADS - 1}\g<2>"),
                    "missing": (r"(?mi)^.*KLayout will use \d+ thread.*$", "")}[change]
        text, n = re.subn(pat, new, out.read_text(), count=1)
        assert n == 1
        out.write_text(text)
    v = _judge_copy(clean_run, tmp_path, edit)
    assert not v.passed and "threads" in " ".join(v.reasons), v.line()


@pytest.mark.parametrize("change", ["none", "exit_1", "missing", "twice"])
def test_judge_folder_reads_recorded_exit(change, clean_run, tmp_path):
    """A stored run folder is judged with the exit code recorded at the end of
    its output: 0 passes; 1, none or two recorded codes fail."""
    gds, top, v0 = clean_run
    run = tmp_path / "run"
    shutil.copytree(v0.run_dir, run)
    out = run / drc.OUT_NAME
    text = out.read_text()
    assert text.rstrip().endswith("# exit code: 0")
    new = {"none": text, "exit_1": text.replace("# exit code: 0", "# exit code: 1"),
           "missing": text.replace("# exit code: 0", ""),
           "twice": text + "# exit code: 0\n"}[change]
    out.write_text(new)
    v = drc.judge_folder(run, gds, top)
    assert v.passed == (change == "none"), v.line()


def test_timeout_kills_process_group(tmp_path):
    """A time-out kills the launched program and the child it started."""
    import os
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


def test_run_timeout_fails(clean_run, tmp_path, monkeypatch):
    gds, top, _ = clean_run
    monkeypatch.setattr(drc, "HANG_GUARD_S", 1)
    v = drc.run_drc(gds, top, tmp_path / "run")
    assert not v.passed and "killed with its process group" in " ".join(v.reasons), v.line()
