"""Not a kit cell (Iltri specification, section 4.8)."""
from __future__ import annotations

import klayout.db as db
import pytest

from iltri import kitxor
from iltri.cells import CELLS
from iltri.spec import BUILD


def _kit():
    return kitxor._read(kitxor.kit_gds())


def test_no_iltri_cell_equals_a_kit_cell():
    ours = kitxor._read(BUILD / "gds" / "iltri_cells.gds")
    assert kitxor.equal_pairs(ours, CELLS, _kit()) == []


@pytest.mark.parametrize("kit_cell,orient", [("sg13g2_inv_1", db.Trans.R0),
                                             ("sg13g2_nand2_1", db.Trans.M90)])
def test_a_renamed_kit_cell_is_caught(tmp_path, kit_cell, orient):
    """Deliberate test bug, built in a temporary layout only: a kit cell copied
    under an Iltri name (also mirrored) must be found equal."""
    kit = _kit()
    ours = db.Layout()
    ours.dbu = kit.dbu
    dst = ours.create_cell("iltri_copied_x1")
    src = kit.cell(kit_cell)
    tmp = db.Layout(); tmp.dbu = kit.dbu
    tc = tmp.create_cell("t")
    tc.copy_tree(src)
    tc.flatten(True)
    for li in tmp.layer_indexes():
        info = tmp.get_info(li)
        dst.shapes(ours.layer(info)).insert(tc.shapes(li), db.Trans(orient))
    assert kitxor.equal_pairs(ours, ["iltri_copied_x1"], kit)


def test_one_layer_changed_is_not_equal(tmp_path):
    """A copy of a kit cell with one Metal1 shape moved by 5 nm is no longer equal:
    the XOR looks at each layer."""
    kit = _kit()
    ours = db.Layout(); ours.dbu = kit.dbu
    tc = ours.create_cell("iltri_near_x1")
    tc.copy_tree(kit.cell("sg13g2_inv_1"))
    tc.flatten(True)
    m1 = ours.layer(8, 0)
    shapes = list(tc.shapes(m1).each())
    s = shapes[len(shapes) // 2]
    s.box = s.box.moved(5, 0) if s.is_box() else s.box
    if not s.is_box():
        s.polygon = s.polygon.moved(5, 0)
    assert kitxor.equal_pairs(ours, ["iltri_near_x1"], kit) == []


def test_missing_layout_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        kitxor._read(tmp_path / "absent.gds")


def test_missing_cell_fails():
    kit = _kit()
    with pytest.raises(KeyError):
        kitxor.equal_pairs(db.Layout(), ["iltri_absent"], kit)
