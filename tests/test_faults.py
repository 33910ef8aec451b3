"""The damage catalogue (Iltri specification, section 4.9) as data: every
fault of the specification is planted on every built cell it applies to (as
`iltri.faults.applies` decides from the cell's data), one catalogue entry per
fault and cell, naming its patch or case and the test that applies it; the
patch or case says in its first lines that it is a deliberate test bug, names
the fault and the cell and damages that cell; the test exists and its
parametrisation names that patch or case. A catalogue lacking a pair puts it
on the unmet list. The pairs to which a fault does not apply are
listed in the catalogue with their reason, and agree with that decision."""
from __future__ import annotations

import difflib
import re
import shutil
import subprocess
import sys
import tempfile
from functools import lru_cache
from pathlib import Path

import pytest
import yaml

from iltri import faults, unmet
from iltri.cells import CELLS
from iltri.spec import ROOT, spec

CATALOGUE = unmet.fault_catalogue()
SPEC_FAULTS = {f["id"]: f for f in spec()["faults"]}


def _caught(f):
    c = f["caught_by"]
    return sorted(c) if isinstance(c, list) else [c]


def _eid(f):
    return f"{f['id']}-{f['cell']}"


def _names_case(nodeid: str, patch: Path) -> bool:
    """Whether the test id's parametrisation names the patch or case: the
    id in brackets is the file's stem, or ends with "-<stem>" after the
    other parameters (a corner)."""
    m = re.fullmatch(r"[^\[\]]+::\w+\[([^\[\]]+)\]", nodeid)
    return bool(m) and (m.group(1) == patch.stem or m.group(1).endswith("-" + patch.stem))


def _enclosing_subckt(lines: list[str], j: int) -> str | None:
    """The name of the .SUBCKT that line j of a CDL lies in (its .SUBCKT and
    .ENDS lines included), or None."""
    for k in range(j, -1, -1):
        word = lines[k].split()[:1]
        head = word[0].upper() if word else ""
        if head == ".ENDS" and k != j:
            return None
        if head == ".SUBCKT":
            return lines[k].split()[1] if len(lines[k].split()) > 1 else None
    return None


def _target_problems(fault, patch) -> list[str]:
    """Whether the patch or case of a catalogue entry damages the entry's
    cell: a patch of a stick file patches cells/<cell>/; a patch of a CDL,
    applied to a copy, changes only lines of `.SUBCKT <cell>` (its line
    included); a YAML case names the cell as its `cell:` and as its target's
    `cell:` (when it has a target). Anything else is a problem."""
    cell = fault["cell"]
    text = patch.read_text()
    if patch.suffix == ".yaml":
        case = yaml.safe_load(text)
        named = [v for v in (case.get("cell"), (case.get("target") or {}).get("cell"))
                 if v is not None]
        if not named:
            return [f"{patch.name}: names no cell (cell: or target: cell:)"]
        return [f"{patch.name}: damages {v}, not {cell}" for v in named if v != cell]
    if patch.suffix != ".patch":
        return [f"{patch.name}: neither a patch nor a YAML case"]
    files = re.findall(r"^--- a/(\S+)$", text, re.M)
    if len(files) != 1:
        return [f"{patch.name}: patches {len(files)} files, not one"]
    src = ROOT / files[0]
    if Path(files[0]).parent != Path("cells") / cell:
        return [f"{patch.name}: patches {files[0]}, not a file of cells/{cell}/"]
    if src.suffix == ".stick":
        return []
    if src.suffix != ".cdl":
        return [f"{patch.name}: patches {files[0]}, neither a stick file nor a CDL"]
    with tempfile.TemporaryDirectory() as d:
        copy = Path(d) / src.name
        shutil.copyfile(src, copy)
        r = subprocess.run(["patch", "--batch", "--silent", "--no-backup-if-mismatch",
                            str(copy), "-i", str(patch)], capture_output=True, text=True)
        if r.returncode:
            return [f"{patch.name} does not apply: {r.stdout}{r.stderr}"]
        new = copy.read_text().splitlines()
    old = src.read_text().splitlines()
    changed = sorted({min(j, len(new) - 1) for tag, _i1, _i2, j1, j2 in
                      difflib.SequenceMatcher(None, old, new).get_opcodes() if tag != "equal"
                      for j in range(j1, max(j2, j1 + 1))})
    if not changed:
        return [f"{patch.name}: changes nothing"]
    out = []
    for j in changed:
        if _enclosing_subckt(new, j) != cell:
            out.append(f"{patch.name}: changes line {j + 1} outside .SUBCKT {cell}")
    return out


@pytest.mark.parametrize("fault", CATALOGUE, ids=[_eid(f) for f in CATALOGUE])
def test_catalogue_entry(fault, request):
    assert fault["id"] in SPEC_FAULTS, f"{fault['id']} is not a fault of the specification"
    spec_f = SPEC_FAULTS[fault["id"]]
    assert _caught(fault) == _caught(spec_f)
    assert bool(fault.get("alone")) == bool(spec_f.get("alone")), \
        f"{_eid(fault)}: 'alone' differs from the specification"
    assert fault["cell"] in CELLS, f"{fault['cell']} is not built"
    ok, why = faults.applies(spec_f, fault["cell"])
    assert ok, f"{fault['id']} does not apply to {fault['cell']}: {why}"
    patch = ROOT / fault["patch"]
    assert patch.is_file(), patch
    text = patch.read_text()
    head = "\n".join(text.splitlines()[:3])
    assert "deliberate test bug" in head.lower(), \
        f"{patch}: first lines must say it is a deliberate test bug"
    assert fault["id"] in text and fault["cell"] in (text + patch.name), \
        f"{patch}: must name the fault {fault['id']} and the cell {fault['cell']}"
    assert _target_problems(fault, patch) == []
    nodeid = fault["test"]
    assert _names_case(nodeid, patch), f"{nodeid}: its parametrisation does not name {patch.name}"
    collected = {i.nodeid for i in request.session.items}
    if nodeid not in collected:           # its file is not part of this session
        collected = _collect(nodeid.split("::")[0])
    assert nodeid in collected, f"{nodeid} not collected"


def _entry(fid: str, cell: str) -> dict:
    return next(f for f in CATALOGUE if (f["id"], f["cell"]) == (fid, cell))


@pytest.mark.parametrize("kind", ["stick", "cdl_path", "cdl_outside_subckt", "lef_case",
                                  "liberty_target", "lvs_cut_case"])
def test_target_check_catches(kind, tmp_path):
    """An entry whose patch or case damages another cell is found: each kind
    of patch and case, given the entry of another cell (or, for a CDL patch
    of the right file, a change outside the cell's .SUBCKT)."""
    pairs = {"stick": ("inner_node_cut", "iltri_buf_x2", "iltri_buf_x4"),
             "cdl_path": ("device_w_past_tolerance", "iltri_inv_x1", "iltri_inv_x2"),
             "lef_case": ("lef_pin_off_shape", "iltri_inv_x1", "iltri_inv_x2"),
             "liberty_target": ("liberty_delay_halved", "iltri_inv_x1", "iltri_inv_x2"),
             "lvs_cut_case": ("only_contact_removed", "iltri_inv_x1", "iltri_inv_x2")}
    if kind == "cdl_outside_subckt":
        e = _entry("device_w_past_tolerance", "iltri_inv_x1")
        assert _target_problems(e, ROOT / e["patch"]) == []
        rel = "cells/iltri_inv_x1/iltri_inv_x1.cdl"
        old = (ROOT / rel).read_text()
        new = old.replace(".SUBCKT", "* planted comment\n.SUBCKT", 1)
        bad = tmp_path / "outside-iltri_inv_x1.patch"
        bad.write_text("".join(difflib.unified_diff(old.splitlines(True), new.splitlines(True),
                                                    f"a/{rel}", f"b/{rel}")))
        assert _target_problems(e, bad) == [f"{bad.name}: changes line 4 outside .SUBCKT iltri_inv_x1"]
        return
    fid, right, wrong = pairs[kind]
    e = _entry(fid, right)
    assert _target_problems(e, ROOT / e["patch"]) == []
    assert _target_problems({**e, "cell": wrong}, ROOT / e["patch"]) != []


def test_test_id_must_name_case():
    e = _entry("only_contact_removed", "iltri_inv_x1")
    assert _names_case(e["test"], ROOT / e["patch"])
    other = _entry("only_contact_removed", "iltri_inv_x2")
    assert not _names_case(e["test"], ROOT / other["patch"])
    assert not _names_case(e["test"].split("[")[0], ROOT / e["patch"])
    liberty = _entry("liberty_delay_halved", "iltri_inv_x1")
    assert _names_case(liberty["test"], ROOT / liberty["patch"])


def test_catalogue_entries_unique():
    seen = [(f["id"], f["cell"]) for f in CATALOGUE]
    assert len(seen) == len(set(seen)), sorted(p for p in seen if seen.count(p) > 1)


@pytest.mark.parametrize("fid", list(SPEC_FAULTS))
def test_fault_planted_on_every_cell(fid):
    """Fails, naming every such cell, while a built cell the fault applies to
    has no catalogue entry for it."""
    planted = {f["cell"] for f in CATALOGUE if f["id"] == fid}
    need = [c for c in CELLS if faults.applies(SPEC_FAULTS[fid], c)[0]]
    lacking = [c for c in need if c not in planted]
    assert not lacking, f"fault {fid} is not planted on {len(lacking)} built cells it applies to: {lacking}"


def test_not_applicable_agrees():
    """The catalogue's not_applicable list is exactly the (fault, built cell)
    pairs of the classes to which the fault does not apply, each with the
    reason `faults.applies` gives, after the class, word for word."""
    stated = {(r["id"], r["cell"]): r["reason"] for r in faults.not_applicable()}
    decided = {(f["id"], c) for f in spec()["faults"] if not isinstance(f["applies_to"], list)
               for c in CELLS if not faults.applies(f, c)[0]}
    assert set(stated) == decided, (sorted(set(stated) - decided), sorted(decided - set(stated)))
    for (fid, c), why in stated.items():
        f = SPEC_FAULTS[fid]
        assert why == f"{f['applies_to']}: {faults.applies(f, c)[1]}", (fid, c, why)


def test_classes_from_cell_data():
    """What the built cells' data gives for the classes that need the circuit:
    stacked inputs only in the SLG gates and the detector's NAND2 stack, inner
    nodes there, in the buffers' stage node and in the stage controller, no
    device in the tap and fillers."""
    by = {f["applies_to"]: f for f in spec()["faults"] if isinstance(f["applies_to"], str)}
    on = lambda cls: sorted(c for c in CELLS if faults.applies(by[cls], c)[0])  # noqa: E731
    assert on("cells_with_stacked_inputs") == ["iltri_cd_x1", "iltri_slg_and2_x1",
                                               "iltri_slg_facarry_x1"]
    assert on("cells_with_internal_nodes") == ["iltri_buf_x2", "iltri_buf_x4", "iltri_cd_x1",
                                               "iltri_slg_and2_x1", "iltri_slg_facarry_x1",
                                               "iltri_stagectl_x1"]
    # the detector's NMOS stack: XF below XT, joined by M
    assert faults.stacked_input_pairs("iltri_cd_x1") == [("XF", "XT", "M")]
    # heights in the stack: (input below, input above, joining net)
    assert ("BT", "AT", "N1") in faults.stacked_input_pairs("iltri_slg_and2_x1")
    fac = faults.stacked_input_pairs("iltri_slg_facarry_x1")
    assert ("AT", "BT", "P1") in fac and ("BF", "CT", "M") in fac and ("EV", "AF", "NF") in fac
    assert not [p for p in fac if p[0][0] == p[1][0]], "two rails of one input at one height"
    assert faults.internal_nodes("iltri_buf_x2") == ["AN"]
    no_dev = {c for c in CELLS if not faults.devices(c)}
    assert no_dev == {"iltri_tap", "iltri_fill1", "iltri_fill2", "iltri_fill4"}
    assert set(on("every_cell_with_devices")) == set(CELLS) - no_dev
    assert set(on("cells_with_signal_pins")) == set(CELLS) - no_dev


GARBLED_CDL = {
    "subckt_call": lambda t: t.replace(".ENDS", "XI0 A Y VDD VSS iltri_inv_x1\n.ENDS"),
    "resistor": lambda t: t.replace(".ENDS", "R1 A Y 1k\n.ENDS"),
    "junk_line": lambda t: t.replace(".ENDS", "this is not spice\n.ENDS"),
    "device_short": lambda t: t.replace(" VSS sg13_lv_nmos", " sg13_lv_nmos", 1),
    "device_no_w": lambda t: re.sub(r" w=\S+", "", t, count=1),
    "device_param_garbled": lambda t: t.replace("l=130.00n", "l=13O.00n", 1),
    "line_outside_subckt": lambda t: t + "MN9 Y A VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 m=1\n",
    "no_ends": lambda t: t.replace(".ENDS", ""),
    "other_subckt": lambda t: t.replace(".SUBCKT iltri_inv_x1 ", ".SUBCKT iltri_inv_y1 "),
}


def test_cdl_copy_reads():
    """The copy the garbled cases start from reads as the committed CDL does."""
    from iltri.schematic import committed_cdl

    assert faults.devices_in(committed_cdl("iltri_inv_x1"), "iltri_inv_x1") == \
        faults.devices("iltri_inv_x1")
    assert [d.name for d in faults.devices("iltri_inv_x1")] == ["MN0", "MP0"]


@pytest.mark.parametrize("change", sorted(GARBLED_CDL))
def test_garbled_cdl_fails(change, tmp_path, monkeypatch):
    """A copy of a cell's CDL with a line that is no device, .SUBCKT/.ENDS,
    comment or continuation (an X call included) is an error, not skipped;
    also through `devices(cell)` with the cell's CDL pointing at the copy."""
    from iltri import schematic

    text = schematic.committed_cdl("iltri_inv_x1").read_text()
    bad = tmp_path / "iltri_inv_x1.cdl"
    bad.write_text(GARBLED_CDL[change](text))
    assert bad.read_text() != text
    with pytest.raises(faults.FaultDataError):
        faults.devices_in(bad, "iltri_inv_x1")
    monkeypatch.setattr(schematic, "committed_cdl", lambda cell: bad)
    faults.devices.cache_clear()
    try:
        with pytest.raises(faults.FaultDataError):
            faults.devices("iltri_inv_x1")
    finally:
        monkeypatch.undo()
        faults.devices.cache_clear()


def test_missing_cdl_fails(tmp_path):
    with pytest.raises(faults.FaultDataError, match="CDL missing"):
        faults.devices_in(tmp_path / "none.cdl", "iltri_inv_x1")


def test_unknown_class_fails():
    with pytest.raises(faults.FaultDataError):
        faults.applies({"id": "x", "applies_to": "cells_with_magic"}, CELLS[0])


def test_stated_attribute_contradicting_circuit_fails(monkeypatch):
    mod = faults.cell_module("iltri_buf_x2")
    monkeypatch.setattr(mod, "HAS_INTERNAL_NODES", False, raising=False)
    f = next(f for f in spec()["faults"] if f["applies_to"] == "cells_with_internal_nodes")
    with pytest.raises(faults.FaultDataError):
        faults.applies(f, "iltri_buf_x2")


DROP = ("inner_node_cut", "iltri_buf_x4")


def test_dropped_entry_is_missing_and_unmet(monkeypatch, tmp_path):
    """A copy of the catalogue without one planted pair, put in its place: the
    pair is then reported by `faults.missing()` and is a row of the unmet
    list (neither holds with the real catalogue)."""
    row = f"fault:{DROP[0]}:{DROP[1]}"
    assert not any((m["id"], m["cell"]) == DROP for m in faults.missing())
    assert row not in {r["id"] for r in unmet.rows()}
    data = faults.load_mapping(faults.FAULTS_FILE)
    kept = [f for f in data["faults"] if (f["id"], f["cell"]) != DROP]
    assert len(kept) == len(data["faults"]) - 1
    copy = tmp_path / "faults.yaml"
    copy.write_text(yaml.safe_dump({**data, "faults": kept}, sort_keys=False))
    monkeypatch.setattr(faults, "FAULTS_FILE", copy)
    assert len(faults.catalogue()) == len(kept)
    miss = [m for m in faults.missing() if (m["id"], m["cell"]) == DROP]
    assert [m["reason"] for m in miss] == ["not planted yet"], miss
    rows = [r for r in unmet.rows() if r["id"] == row]
    assert len(rows) == 1 and rows[0]["reason"] == "not applied in CI yet: not planted yet", rows


@lru_cache(maxsize=None)
def _collect(test_file: str) -> frozenset[str]:
    """The test ids pytest collects from one file (run on its own)."""
    p = subprocess.run([sys.executable, "-m", "pytest", "--collect-only", "-q",
                        "-p", "no:cacheprovider", test_file], cwd=ROOT,
                       capture_output=True, text=True)
    if p.returncode != 0:
        raise AssertionError(f"collecting {test_file} failed:\n{p.stdout[-2000:]}")
    return frozenset(ln.strip() for ln in p.stdout.splitlines() if "::" in ln)
