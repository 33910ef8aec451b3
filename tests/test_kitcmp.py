"""Ratios against the kit (Iltri specification, section 8): the reader gives
the kit's known sg13g2_inv_1 figures; a ratio with the two libraries swapped
is the reciprocal; the committed report equals the regenerated one and every
figure in it is recomputed from the Liberty files; copies patched by the cases
in tests/cases/datasheet/ (deliberate test bugs) fail."""
from __future__ import annotations

import pytest
from test_datasheet import cases, load_case, patch_liberty

from iltri import datasheet as ds
from iltri import kitcmp, liberty
from iltri.cells import CELLS

# sg13g2_inv_1 at typ, 1.20 V, 25 C: 5.44 um2; 20.6 / 19.9 ps rise / fall at
# 18.6 ps input transition and 1 fF load (the toolchain facts' figures).
INV1 = {"area_um2": 5.44, "rise_ps": 20.6, "fall_ps": 19.9, "x1": 0.0186, "x2": 0.001}
PINS = {"A": "A", "Y": "Y"}
# A pair of kit cells stands in for an Iltri cell and its counterpart where a
# report with figures is needed.
KIT_PAIR = {"sg13g2_inv_1": ("sg13g2_buf_1", {"A": "A", "Y": "X"})}   # one grid (both x1)


@pytest.fixture(scope="module")
def kit():
    return kitcmp.load({c: kitcmp.kit_lib_path(c) for c in ds.corners()})


def inv1_errors(lib: liberty.Group) -> list[str]:
    cg = liberty.cell(lib, "sg13g2_inv_1")
    t = liberty.timing_groups(cg, "Y", "A")
    errs = []
    if round(float(cg.attrs["area"]), 2) != INV1["area_um2"]:
        errs.append(f"area {cg.attrs['area']}")
    for edge in ("rise", "fall"):
        v = liberty.table(t[0].one(f"cell_{edge}")).lookup(INV1["x1"], INV1["x2"]) * 1e3
        if round(v, 1) != INV1[f"{edge}_ps"]:
            errs.append(f"{edge} {v:.2f} ps, expected {INV1[f'{edge}_ps']}")
    return errs


def test_reader_gives_kit_inv1_figures(kit):
    assert len(liberty.timing_groups(liberty.cell(kit["typ"][1], "sg13g2_inv_1"), "Y", "A")) == 1
    assert inv1_errors(kit["typ"][1]) == []


def test_swapped_libraries_give_reciprocals(kit):
    x1, x2 = ds.point()
    for c, (_, lib) in kit.items():
        # inv_2's loads are scaled: x2 is off its grid, so read by interpolation here
        ab = kitcmp.compare(lib, "sg13g2_inv_1", lib, "sg13g2_inv_2", PINS, x1, x2, grid=False)
        ba = kitcmp.compare(lib, "sg13g2_inv_2", lib, "sg13g2_inv_1", PINS, x1, x2, grid=False)
        assert [(r.quantity, r.arc, r.edge) for r in ab] == [(r.quantity, r.arc, r.edge) for r in ba]
        assert {r.quantity for r in ab} == {"area", "delay", "energy"}
        assert any(abs(r.ratio - 1) > 0.01 for r in ab), "the two cells compare equal: no test"
        for r, s in zip(ab, ba):
            assert r.ratio * s.ratio == pytest.approx(1, rel=1e-12)


def test_self_comparison_is_one(kit):
    x1, x2 = ds.point()
    for c, (_, lib) in kit.items():
        for r in kitcmp.compare(lib, "sg13g2_inv_1", lib, "sg13g2_inv_1", PINS, x1, x2):
            assert r.ratio == pytest.approx(1, rel=1e-12)


@pytest.mark.parametrize("case", cases("kit"), ids=lambda p: p.stem)
def test_kit_rise_fall_swap_fails(case, kit):
    c = load_case(case)
    bad = patch_liberty(kit["typ"][1], c)
    assert inv1_errors(bad), "the known-figure check passed a rise/fall swap"
    x1, x2 = ds.point()
    rows = kitcmp.compare(kit["typ"][1], "sg13g2_inv_1", bad, "sg13g2_inv_1", PINS, x1, x2)
    assert any(abs(r.ratio - 1) > 1e-3 for r in rows if r.quantity == "delay"), \
        "a comparison against the swapped copy still gives ratio 1"


@pytest.mark.parametrize("case", cases("kit_error"), ids=lambda p: p.stem)
def test_kit_table_missing_fails(case, kit):
    c = load_case(case)
    bad = patch_liberty(kit["typ"][1], c)
    x1, x2 = ds.point()
    with pytest.raises(kitcmp.KitCmpError):
        kitcmp.compare(kit["typ"][1], "sg13g2_inv_1", bad, "sg13g2_inv_1", PINS, x1, x2)


def test_report_point_must_be_on_both_grids(kit):
    """The report compares at index points both tables hold: a load point
    that is not one of the kit cell's (inv_2's loads are scaled by 2) fails."""
    lib = kit["typ"][1]
    x1, x2 = ds.point()
    assert kitcmp.compare(lib, "sg13g2_inv_1", lib, "sg13g2_inv_1", PINS, x1, x2)
    with pytest.raises(kitcmp.KitCmpError):
        kitcmp.compare(lib, "sg13g2_inv_1", lib, "sg13g2_inv_2", PINS, x1, x2)
    assert ds.point("iltri_inv_x4") == (x1, pytest.approx(4 * x2))


def test_kit_files_missing_fail(tmp_path):
    with pytest.raises(kitcmp.KitCmpError):
        kitcmp.load({"typ": tmp_path / "none.lib"})


# --- The committed report ------------------------------------------------------------------

def committed() -> str:
    assert kitcmp.DOC.is_file(), f"{kitcmp.DOC} missing (run `python3 -m iltri.kitcmp --commit`)"
    return kitcmp.DOC.read_text()


def test_committed_report_equals_regenerated():
    a, b = kitcmp.libraries()
    assert committed() == kitcmp.report(CELLS, kitcmp.MAPPING, a, b), \
        "docs/kit-ratios.md is stale (run `python3 -m iltri.kitcmp --commit`)"


def test_committed_report_figures():
    a, b = kitcmp.libraries()
    assert kitcmp.check(committed(), CELLS, kitcmp.MAPPING, a, b) == []


def test_built_report_exists():
    p = ds.BUILD / "reports" / "kitcmp.txt"
    assert p.is_file(), "run `python3 -m iltri.kitcmp`"
    assert p.read_text() == committed()


def test_no_pair_report_with_a_pair_built_fails(kit):
    """A report saying no counterpart is built fails once one is."""
    md = kitcmp.report([], KIT_PAIR, kit, kit)
    assert "No built cell has a counterpart" in md
    assert kitcmp.check(md, [], KIT_PAIR, kit, kit) == []
    assert kitcmp.check(md, list(KIT_PAIR), KIT_PAIR, kit, kit)


# --- Patched reports must fail ----------------------------------------------------------------

@pytest.fixture(scope="module")
def pair_report(kit):
    md = kitcmp.report(list(KIT_PAIR), KIT_PAIR, kit, kit)
    assert kitcmp.check(md, list(KIT_PAIR), KIT_PAIR, kit, kit) == []
    return md


def _ratio_rows(lines):
    head = kitcmp.HEAD
    start = lines.index("## Ratios")
    return head, [i for i in range(start, len(lines)) if lines[i].startswith("| sg13g2_")]


def apply_report_case(md: str, op: dict) -> str:
    lines = md.splitlines()
    head, idx = _ratio_rows(lines)
    q, e = head.index("quantity"), head.index("output edge")
    if "shift_ratio" in op:
        s = op["shift_ratio"]
        k = next(i for i in idx if ds._cells(lines[i])[q] == s["quantity"]
                 and ds._cells(lines[i])[e] == s["edge"])
        cells = ds._cells(lines[k])
        col = head.index("Iltri/kit")
        d = kitcmp.RATIO_DECIMALS
        cells[col] = f"{float(cells[col]) + s['units'] * 10 ** -d:.{d}f}"
        lines[k] = ds._row(cells)
    elif "swap_edges" in op:
        for k in idx:
            cells = ds._cells(lines[k])
            if cells[q] == op["swap_edges"]:
                cells[e] = {"rise": "fall", "fall": "rise"}[cells[e]]
                lines[k] = ds._row(cells)
    else:
        raise AssertionError(f"unknown case op {op}")
    out = "\n".join(lines) + "\n"
    assert out != md, "the case changed nothing"
    return out


@pytest.mark.parametrize("case", cases("report"), ids=lambda p: p.stem)
def test_patched_report_fails(case, pair_report, kit):
    bad = apply_report_case(pair_report, load_case(case)["op"])
    assert kitcmp.check(bad, list(KIT_PAIR), KIT_PAIR, kit, kit)


def test_report_row_missing_fails(pair_report, kit):
    lines = pair_report.splitlines()
    _, idx = _ratio_rows(lines)
    del lines[idx[-1]]
    assert kitcmp.check("\n".join(lines) + "\n", list(KIT_PAIR), KIT_PAIR, kit, kit)
