"""The project's copy of the specification, the template, and the unmet list."""
from __future__ import annotations

from pathlib import Path

import pytest
import yaml

from iltri import spec as S
from iltri.cells import CELLS, cell_dir, cell_module
from iltri.tech import LAYERS, template
from iltri import faults, unmet

SHARED = S.ROOT.parent / "shared" / "spec"


@pytest.mark.parametrize("name,copy", [("iltri-spec.yaml", "spec/iltri-spec.yaml"),
                                       ("specification.md", "docs/specification.md")])
def test_spec_copy_unchanged(name, copy):
    """The project's copies equal the specification as given (the shared copy
    must be there: a missing original fails)."""
    original = SHARED / name
    assert original.is_file(), f"specification not found beside the project: {original}"
    assert (S.ROOT / copy).read_bytes() == original.read_bytes()


def test_template_matches_specification():
    t = template()
    raw = yaml.safe_load(S.SPEC_FILE.read_text())["template"]
    assert t.site_name == raw["site"]["name"] == "IltriSite"
    assert t.site_w == raw["site"]["width_um"] == 0.48
    assert t.site_h == raw["site"]["height_um"] == 5.04
    assert t.tracks == raw["tracks"] == 12
    assert abs(t.tracks * t.m1_pitch - t.site_h) < 1e-9
    assert t.m1_pitch == raw["metal1_pitch_um"] == 0.42
    assert t.m2_pitch == raw["metal2_pitch_um"] == 0.48
    assert t.devices == ("sg13_lv_nmos", "sg13_lv_pmos")
    assert t.vdd == 1.2
    # tracks 1..11 usable, 0 and 12 under the rails
    assert t.m1_tracks[0] == 0.42 and t.m1_tracks[-1] == 4.62 and len(t.m1_tracks) == 11
    # rails: centred on the edges, narrow enough to leave tracks 1 and 11 usable
    # (a Metal1 wire of minimum width on track 1 keeps the kit's M1 spacing)
    assert t.m1_tracks[0] - t.rail_w / 2 - 0.16 / 2 >= 0.18 - 1e-9
    # NWell and pSD edges inside the cell height, pSD inside NWell
    assert 0 < t.nwell_y0 <= t.psd_y0 < t.psd_y1 < t.site_h < t.nwell_y1
    assert LAYERS["Metal1"] == (8, 0) and LAYERS["prBoundary"] == (189, 4)


def test_template_reads_from_spec(monkeypatch, tmp_path):
    """A changed value in the specification changes the template (nothing is re-typed)."""
    data = yaml.safe_load(S.SPEC_FILE.read_text())
    data["template"]["site"]["width_um"] = 0.5
    p = tmp_path / "s.yaml"
    p.write_text(yaml.safe_dump(data))
    monkeypatch.setattr(S, "SPEC_FILE", p)
    S.spec.cache_clear()
    try:
        assert template().site_w == 0.5
    finally:
        S.spec.cache_clear()


def test_missing_spec_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(S, "SPEC_FILE", tmp_path / "absent.yaml")
    S.spec.cache_clear()
    try:
        with pytest.raises(FileNotFoundError):
            template()
    finally:
        S.spec.cache_clear()


def test_wrong_kit_fails(monkeypatch):
    monkeypatch.setitem(S.spec(), "kit", "nokit")
    with pytest.raises(FileNotFoundError):
        S.pdk_root()


def test_every_built_cell_has_its_sources():
    for name in CELLS:
        d = cell_dir(name)
        assert (d / f"{name}.stick").is_file(), name
        m = cell_module(name)
        assert m.NAME == name
        assert m.KIND in ("logic", "tap", "fill")
        assert [p for p, _ in m.PORTS][-2:] == ["VDD", "VSS"]


def test_unmet_list_covers_the_specification():
    """Every cell and fault of the specification is built/applied or on the list."""
    rows = {r["id"] for r in unmet.rows()}
    for name in unmet.spec_cells():
        assert name in CELLS or f"cell:{name}" in rows, name
    planted = {(f["id"], f["cell"]) for f in unmet.fault_catalogue()}
    for fid, cell in faults.required():
        assert (fid, cell) in planted or f"fault:{fid}:{cell}" in rows, (fid, cell)
    for f in S.spec()["faults"]:
        if isinstance(f["applies_to"], list):
            for cell in f["applies_to"]:
                assert (f["id"], cell) in planted or f"fault:{f['id']}:{cell}" in rows, (f["id"], cell)
    # nothing built is listed as missing
    for name in CELLS:
        assert f"cell:{name}" not in rows


def test_unmet_list_garbled_fails(monkeypatch, tmp_path):
    p = tmp_path / "unmet.yaml"
    p.write_text("rows:\n  - {id: x}\n")
    monkeypatch.setattr(unmet, "UNMET_FILE", p)
    with pytest.raises(ValueError):
        unmet.rows()
