"""The damage catalogue (Iltri specification, section 4.9) as data: every
fault of the specification is planted on every built cell it applies to (as
`iltri.faults.applies` decides from the cell's data), one catalogue entry per
fault and cell, naming its patch and the test that applies it; the patch says
in its first lines that it is a deliberate test bug and names the fault and
the cell; the test exists. The pairs to which a fault does not apply are
listed in the catalogue with their reason, and agree with that decision."""
from __future__ import annotations

import re
import subprocess
import sys
from functools import lru_cache

import pytest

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
    nodeid = fault["test"]
    collected = {i.nodeid for i in request.session.items}
    if nodeid not in collected:           # its file is not part of this session
        collected = _collect(nodeid.split("::")[0])
    assert nodeid in collected, f"{nodeid} not collected"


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


def test_missing_pairs_on_unmet_list():
    """Every (fault, cell) pair not planted is a row of the unmet list."""
    rows = {r["id"] for r in unmet.rows()}
    for m in faults.missing():
        assert f"fault:{m['id']}:{m['cell']}" in rows, m


def test_not_applicable_agrees():
    """The catalogue's not_applicable list is exactly the (fault, built cell)
    pairs of the classes to which the fault does not apply, each with a reason."""
    stated = {(r["id"], r["cell"]): r["reason"] for r in faults.not_applicable()}
    decided = {(f["id"], c) for f in spec()["faults"] if not isinstance(f["applies_to"], list)
               for c in CELLS if not faults.applies(f, c)[0]}
    assert set(stated) == decided, (sorted(set(stated) - decided), sorted(decided - set(stated)))
    for (fid, c), why in stated.items():
        assert why.startswith(SPEC_FAULTS[fid]["applies_to"] + ":"), (fid, c, why)


def test_classes_from_cell_data():
    """What the built cells' data gives for the classes that need the circuit:
    stacked inputs only in the SLG AND2, inner nodes there and in the buffers'
    stage node, no device in the tap and fillers."""
    by = {f["applies_to"]: f for f in spec()["faults"] if isinstance(f["applies_to"], str)}
    on = lambda cls: sorted(c for c in CELLS if faults.applies(by[cls], c)[0])  # noqa: E731
    assert on("cells_with_stacked_inputs") == ["iltri_slg_and2_x1"]
    assert on("cells_with_internal_nodes") == ["iltri_buf_x2", "iltri_buf_x4", "iltri_slg_and2_x1"]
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
    monkeypatch.setattr(mod, "INTERNAL_NODES", False, raising=False)
    f = next(f for f in spec()["faults"] if f["applies_to"] == "cells_with_internal_nodes")
    with pytest.raises(faults.FaultDataError):
        faults.applies(f, "iltri_buf_x2")


def test_dropped_entry_is_missing(monkeypatch):
    """A catalogue without one planted pair: the pair is reported missing."""
    drop = next(f for f in CATALOGUE if f["id"] == "inner_node_cut" and f["cell"] == "iltri_buf_x4")
    monkeypatch.setattr(faults, "catalogue", lambda: [f for f in CATALOGUE if f is not drop])
    assert any(m["id"] == "inner_node_cut" and m["cell"] == "iltri_buf_x4"
               for m in faults.missing())


@lru_cache(maxsize=None)
def _collect(test_file: str) -> frozenset[str]:
    """The test ids pytest collects from one file (run on its own)."""
    p = subprocess.run([sys.executable, "-m", "pytest", "--collect-only", "-q",
                        "-p", "no:cacheprovider", test_file], cwd=ROOT,
                       capture_output=True, text=True)
    if p.returncode != 0:
        raise AssertionError(f"collecting {test_file} failed:\n{p.stdout[-2000:]}")
    return frozenset(ln.strip() for ln in p.stdout.splitlines() if "::" in ln)
