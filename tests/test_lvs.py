"""The LVS step (Iltri specification, section 4.2) and its damaged copies
(section 4.9): every cell matches; every patch in tests/cases/lvs/ applied to
a copy of a cell's source (its CDL or its stick file) makes the step fail, and
the kit's deck itself reports the mismatch; a missing, truncated or garbled
input, log or report, a run past its time limit and a missing kit script
each make the step fail, and so does an empty (0-byte) layout or one without its
top cell. The routed block uses the same launcher and verdict
(tests/test_block.py).

Runs after the build: reads build/gds (written by `python3 -m iltri.layout`)
and fails if it is missing."""
from __future__ import annotations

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
LOGIC = next(c for c in CELLS if lvs.has_devices(lvs.read_subckt(lvs.committed_cdl(c), c)))
# a cell without devices, compared in a row beside the reference cell
CTX = next(c for c in CELLS if not lvs.has_devices(lvs.read_subckt(lvs.committed_cdl(c), c)))


def gds_of(cell: str) -> Path:
    top, row, labelled = lvs.row_of(cell, lvs.committed_cdl(cell))
    return BUILD / "gds" / (f"{top}.gds" if labelled == cell else "iltri_cells.gds")


class _Clean(dict):
    """One LVS run of a cell, each in its own run folder, made when a test
    first asks for it (so that parallel workers run only the cells they need)."""

    def __init__(self, base: Path):
        super().__init__()
        self.base = base

    def __missing__(self, cell: str) -> lvs.Result:
        self[cell] = r = lvs.run_cell(cell, run_dir=self.base / cell)
        return r


@pytest.fixture(scope="session")
def clean(tmp_path_factory):
    return _Clean(tmp_path_factory.mktemp("lvs_clean"))


@pytest.mark.parametrize("cell", CELLS)
def test_cell_matches(cell, clean):
    assert gds_of(cell).is_file(), f"layout not built: {gds_of(cell)}"
    r = clean[cell]
    assert r.ok, r.line()
    assert r.kit_match is True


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


def damaged_result(patch: Path, tmp_path: Path) -> lvs.Result:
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


@pytest.mark.parametrize("patch", PATCHES, ids=[p.stem for p in PATCHES])
def test_damage_caught(patch, tmp_path):
    r = damaged_result(patch, tmp_path)
    assert not r.ok, f"{patch.name}: LVS passed a damaged copy"
    # caught by the kit's deck, not only by this step's own port checks
    assert r.kit_match is False, f"{patch.name}: kit verdict {r.kit_match}: {r.line()}"


SWAPS = sorted(CASES.glob("subckt_ports_swapped-*.patch"))


@pytest.mark.parametrize("patch", SWAPS, ids=[p.stem for p in SWAPS])
def test_subckt_ports_swapped_named(patch, tmp_path):
    """The step names the swapped .SUBCKT line itself, beside the kit's mismatch."""
    r = damaged_result(patch, tmp_path)
    assert r.kit_match is False, r.line()
    assert any(".SUBCKT" in p and "!= PORTS" in p for p in r.problems), r.line()


# --- broken inputs and outputs -------------------------------------------------

def test_truncated_gds(clean, tmp_path):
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


def test_timeout_fails(tmp_path, monkeypatch):
    """A run past the time limit is killed (with its process group) and fails."""
    monkeypatch.setattr(lvs, "TIMEOUT_S", 0.5)
    r = lvs.run_cell(LOGIC, run_dir=tmp_path / "run")
    assert not r.ok and "killed with its process group" in r.line(), r.line()


def test_exit_code_recorded(clean):
    """The kit's output is kept in the run folder with its exit code."""
    text = (clean[LOGIC].run_dir / lvs.OUT_NAME).read_text()
    assert text.startswith("# ") and "run_lvs.py" in text.splitlines()[0]
    assert text.rstrip().endswith("# exit code: 0")


def _copy_run(clean, tmp_path) -> tuple[Path, str, list[str]]:
    r = clean[LOGIC]
    assert r.ok, r.line()
    run = tmp_path / "run"
    shutil.copytree(r.run_dir, run)
    return run, f"{LOGIC}_wrap", lvs.ports_of(LOGIC)


def test_clean_run_copy_passes(clean, tmp_path):
    """The copied run the next tests damage is itself a pass."""
    run, top, ports = _copy_run(clean, tmp_path)
    assert lvs.kit_verdict(run, top, ports) == []


@pytest.mark.parametrize("change", ["missing", "empty", "garbled", "no_verdict", "both_verdicts"])
def test_broken_log(change, clean, tmp_path):
    run, top, ports = _copy_run(clean, tmp_path)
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
def test_broken_lvsdb(change, clean, tmp_path):
    run, top, ports = _copy_run(clean, tmp_path)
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


def test_top_port_order_checked(clean, tmp_path):
    """Neither the kit's script nor its deck checks the top's port order; the
    step does: the same run read against two ports exchanged must fail."""
    run, top, ports = _copy_run(clean, tmp_path)
    swapped = [ports[1], ports[0], *ports[2:]]
    problems = lvs.kit_verdict(run, top, swapped)
    assert any("top ports" in p for p in problems), problems


def test_cli(clean, tmp_path):
    """`python3 -m iltri.lvs CELL` prints a verdict line, writes the report and
    exits 0 on a pass and 1 on a failure (here: no kit script)."""
    build = tmp_path / "build"
    (build / "gds").mkdir(parents=True)
    shutil.copyfile(gds_of(LOGIC), build / "gds" / gds_of(LOGIC).name)
    env = dict(os.environ, ILTRI_BUILD=str(build), PYTHONPATH=str(ROOT))
    cmd = [sys.executable, "-m", "iltri.lvs", LOGIC]
    ok = subprocess.run(cmd, env=env, cwd=ROOT, capture_output=True, text=True)
    assert ok.returncode == 0, ok.stdout + ok.stderr
    assert f"{LOGIC}: PASS" in ok.stdout
    assert f"{LOGIC}: PASS" in (build / "reports" / "lvs.txt").read_text()
    (tmp_path / "kit" / "ihp-sg13g2").mkdir(parents=True)
    env["PDK_ROOT"] = str(tmp_path / "kit")
    bad = subprocess.run(cmd, env=env, cwd=ROOT, capture_output=True, text=True)
    assert bad.returncode == 1 and f"{LOGIC}: FAIL" in bad.stdout, bad.stdout + bad.stderr
    assert f"{LOGIC}: FAIL" in (build / "reports" / "lvs.txt").read_text()
