"""The stick-diagram compiler and the layout step (Iltri specification,
section 3, item 2; section 2 for the template).

Unit tests of the compiler run on the stick files and on short stick texts
written here; the planted bugs in tests/cases/layout/ are applied to copies of
the stick files. The last tests read the GDS files that `python3 -m
iltri.layout` wrote under build/gds (the build runs before the tests) and fail
if they are missing or differ from a fresh compile.
"""
from __future__ import annotations

import math
import re
from collections import Counter
from pathlib import Path

import klayout.db as kdb
import pytest
import yaml

from iltri.cells import CELLS, cell_dir, cell_module
from iltri.layout import TAP, array_row, compile_cell, stick_path
from iltri.spec import BUILD, ROOT
from iltri.stick import GRID_UM, R as STICK_RULES, StickError, compile_file, compile_text
from iltri.tech import LAYERS, RULES, template, um2dbu

CASES = sorted((ROOT / "tests" / "cases" / "layout").glob("*.yaml"))
TPL = template()
MOS = {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos"}


def _box(x0, y0, x1, y1):
    return kdb.Region(kdb.Box(um2dbu(x0), um2dbu(y0), um2dbu(x1), um2dbu(y1)))


def _via_fits(m1: kdb.Region, x: float, y: float) -> bool:
    """A Via1 centred at (x, y) has its Metal1 enclosure (V1.c on two
    opposite sides, V1.c1 on the other two) inside m1."""
    v = RULES["V1.a_size"] / 2
    for ex, ey in ((RULES["V1.c_m1_enc"], RULES["V1.c1_m1_endenc"]),
                   (RULES["V1.c1_m1_endenc"], RULES["V1.c_m1_enc"])):
        if (_box(x - v - ex, y - v - ey, x + v + ex, y + v + ey) - m1).is_empty():
            return True
    return False


# --- the stick files --------------------------------------------------------
@pytest.mark.parametrize("name", CELLS)
def test_cell_compiles_with_its_ports(name):
    c = compile_cell(name)
    ports = [p for p, _ in cell_module(name).PORTS]
    texts = Counter(t for layer, t, _, _ in c.labels if layer == "Metal1.text")
    assert sorted(texts) == sorted(ports)
    assert all(n == 1 for n in texts.values())


@pytest.mark.parametrize("name", CELLS)
def test_template_in_every_cell(name):
    """prBoundary, rails, NWell and pSD bands exactly as the template says, so
    that any two cells abut, also in rows flipped about a rail."""
    c = compile_cell(name)
    W, H = c.width, TPL.site_h
    assert W == pytest.approx(round(W / TPL.site_w) * TPL.site_w)
    assert c.shapes["prBoundary"].bbox() == kdb.Box(0, 0, um2dbu(W), um2dbu(H))
    m1 = c.shapes["Metal1"]
    for y in (0.0, H):
        rail = _box(0, y - TPL.rail_w / 2, W, y + TPL.rail_w / 2)
        assert (rail - m1).is_empty()
        assert (rail - c.shapes["Metal1.pin"]).is_empty()
        # nothing else of Metal1 within the rail's own clearance band
        side = _box(0, y - TPL.rail_w / 2 - RULES["M1.b_space"], W, y + TPL.rail_w / 2 + RULES["M1.b_space"])
        assert ((m1 & side) - m1.interacting(rail)).is_empty()
    band = _box(0, TPL.nwell_y0, W, TPL.nwell_y1)
    assert (band - c.shapes["NWell"]).is_empty()
    assert (_box(0, TPL.psd_y0, W, TPL.psd_y1) - c.shapes["pSD"]).is_empty()


@pytest.mark.parametrize("name", CELLS)
def test_pins_on_access_points_with_via_landing(name):
    c = compile_cell(name)
    points = {(round(x, 6), round(y, 6)) for x, y in TPL.pin_access_points(c.width)}
    for pin, (x, y) in c.pins.items():
        assert (x, y) in points, pin
        assert _via_fits(c.shapes["Metal1"], x, y), pin
        probe = _box(x - 0.001, y - 0.001, x + 0.001, y + 0.001)
        assert not c.shapes["Metal1.pin"].interacting(probe).is_empty(), pin


def _cdl_devices(name):
    """(device type, gate net, W, L) of every M line of the committed CDL."""
    cdl = cell_dir(name) / f"{name}.cdl"
    if not cdl.is_file():
        raise FileNotFoundError(f"{cdl} (the schematic step writes it)")
    out = []
    for line in cdl.read_text().splitlines():
        if not line.upper().startswith("M"):
            continue
        f = line.split()
        par = dict(p.lower().split("=", 1) for p in f[6:] if "=" in p)
        scale = {"u": 1.0, "n": 1e-3}

        def um(v):
            m = re.fullmatch(r"([\d.]+)([un])", v)
            assert m, f"{cdl}: cannot read {v!r}"
            return round(float(m.group(1)) * scale[m.group(2)], 6)
        out.append((f[5], f[2], um(par["w"]), um(par["l"])))
    return Counter(out)


@pytest.mark.parametrize("name", CELLS)
def test_devices_match_the_committed_cdl(name):
    """Every gate drawn is a device of the schematic with its W and L (a quick
    cross-check before LVS, which compares the connections)."""
    c = compile_cell(name)
    drawn = Counter((MOS[mos], net, w, l) for _, mos, net, w, l in c.devices)
    assert drawn == _cdl_devices(name)


# --- planted bugs on copies of the stick files ----------------------------------
@pytest.mark.parametrize("case", CASES, ids=lambda p: p.stem)
def test_planted_bug_is_refused(case, tmp_path):
    text = case.read_text()
    assert text.startswith("# Deliberate test bug"), case
    c = yaml.safe_load(text)
    src = ROOT / c["file"]
    body = src.read_text()
    assert body.count(c["find"]) == 1, f"{case.name}: the text to patch is not unique in {src}"
    line = body[: body.index(c["find"])].count("\n") + 1
    copy = tmp_path / src.name
    copy.write_text(body.replace(c["find"], c["replace"]))
    name = src.parent.name
    with pytest.raises((StickError, ValueError)) as err:
        compile_cell(name, copy)
    msg = str(err.value)
    assert c["expect"] in msg
    if isinstance(err.value, StickError) and f":{line}:" not in msg:
        # errors found after reading the whole file name the file only
        assert "M1.area" in msg or "no 'cell'" in msg, msg


def test_missing_stick_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        compile_file(tmp_path / "nothing.stick")


def test_empty_stick_file_fails():
    with pytest.raises(StickError, match="no 'cell' statement"):
        compile_text("# only a comment\n", "empty.stick")


# --- limits, each side ------------------------------------------------------
BASE = """cell t sites 4
strip A nmos x=0.20 y0=1.47 w=0.74 : VSS@t4 [G] X{length}@t4 [G] VSS@t4
pcont A.1 t2
pcont A.3 t2
m1 G A.1 A.3
m1 VSS A.0 A.0,0
m1 VSS A.4 A.4,0
m1 X A.2 A.2,t6
"""


def _base(length: str = "") -> str:
    return BASE.format(length=length)


def test_base_compiles():
    c = compile_text(_base())
    assert [d[2:] for d in c.devices] == [("G", 0.74, 0.13), ("G", 0.74, 0.13)]


def test_malformed_line_names_its_line():
    with pytest.raises(StickError, match=r"x\.stick:3: expected 'pcont"):
        compile_text(_base().replace("pcont A.1 t2", "pcont A.1"), "x.stick")


def test_off_grid_coordinate_fails():
    assert GRID_UM == 0.005
    with pytest.raises(StickError, match=r"x\.stick:2: .*off the 0.005 um grid"):
        compile_text(_base().replace("x=0.20", "x=0.202"), "x.stick")


def test_diffusion_length_limit():
    need = round(2 * RULES["Cnt.f_to_gate"] + RULES["Cnt.a_size"], 6)
    compile_text(_base(f":{need}"))
    with pytest.raises(StickError, match="below the rule minimum"):
        compile_text(_base(f":{round(need - GRID_UM, 6)}"))


def test_metal1_area_limit():
    """A lone Metal1 wire (with its half-width ends) just above and just
    below M1.area."""
    w = RULES["M1.a_width"]
    steps = math.ceil(round((RULES["M1.area"] / w - w) / GRID_UM, 6))
    text = _base() + "m1 N 1.00,t10 {x},t10\n"
    compile_text(text.format(x=round(1.0 + steps * GRID_UM, 3)))
    with pytest.raises(StickError, match=r"M1\.area"):
        compile_text(text.format(x=round(1.0 + (steps - 1) * GRID_UM, 3)))


def test_pin_limit():
    text = _base() + "m1 P 0.24,t8 1.20,t8\npin P {x},t8\n"
    compile_text(text.format(x="0.72"))
    for x in ("0.715", "0.725"):
        with pytest.raises(StickError, match="track crossing"):
            compile_text(text.format(x=x))


def test_pin_on_rail_fails():
    with pytest.raises(StickError, match="touches a rail"):
        compile_text(_base() + "m1 P 1.68,0 1.68,t2\npin P 1.68,t2\n")


def test_track_range():
    for t in (0, TPL.tracks):
        with pytest.raises(StickError, match="no Metal1 track"):
            compile_text(_base() + f"m1 N 1.0,t{t} 1.6,t{t}\n")


def test_row_band_limits():
    """N+ Activ ends NW.d below the NWell, P+ Activ starts NW.c inside it:
    at the limit a strip compiles, one grid step past it it does not."""
    w = 0.74
    n_y0 = round(TPL.nwell_y0 - STICK_RULES["NW.d_nactiv_space"] - w, 6)
    p_y0 = round(TPL.nwell_y0 + RULES["NW.c_pactiv_enc"], 6)
    text = ("cell t sites 4\nstrip B {mos} x=0.20 y0={y} w=0.74 : D [G] S\n"
            "m1 R B.0 B.0,{rail}\nm1 R B.2 B.2,{rail}\n")
    for mos, ok, bad, rail in (("nmos", n_y0, n_y0 + GRID_UM, 0),
                               ("pmos", p_y0, p_y0 - GRID_UM, TPL.site_h)):
        compile_text(text.format(mos=mos, y=ok, rail=rail))
        with pytest.raises(StickError, match="NW.d|NW.c"):
            compile_text(text.format(mos=mos, y=round(bad, 6), rail=rail))


def test_gate_length_limit():
    """A gate's own length `[NET:W:L]`: Gat.a (0.13) compiles and is drawn,
    one grid step below is refused."""
    la = RULES["Gat.a_width"]
    c = compile_text(_base().replace("[G] X", f"[G:0.74:{la}] X"))
    assert [d[2:] for d in c.devices][0] == ("G", 0.74, la)
    c = compile_text(_base().replace("[G] X", "[G:0.74:0.6] X").replace("sites 4", "sites 6"))
    assert [d[2:] for d in c.devices][0] == ("G", 0.74, 0.6)
    with pytest.raises(StickError, match="below the rule minimum"):
        compile_text(_base().replace("[G] X", f"[G:0.74:{round(la - GRID_UM, 6)}] X"))


def test_poly_bar_to_x_limit():
    """`pbar GATE X Y`: a bar ending on either cell edge compiles, one grid
    step outside the cell is refused."""
    width = 4 * TPL.site_w
    for x in ("0", f"{width:g}"):
        compile_text(_base() + f"pbar A.1 {x} t9\n")
    for x in (f"{-GRID_UM:g}", f"{round(width + GRID_UM, 6):g}"):
        with pytest.raises(StickError, match="outside the cell"):
            compile_text(_base() + f"pbar A.1 {x} t9\n")


def test_strip_inside_cell():
    with pytest.raises(StickError, match="leaves the cell"):
        compile_text(_base(":1.20"))


# --- build products (written by the build before the tests) -----------------------
GDS = BUILD / "gds"


def _read(path: Path) -> kdb.Layout:
    if not path.is_file():
        raise FileNotFoundError(f"{path} (run python3 -m iltri.layout)")
    ly = kdb.Layout()
    ly.read(str(path))
    return ly


def _flat(ly: kdb.Layout, top: kdb.Cell, layer: str) -> kdb.Region:
    li = ly.find_layer(*LAYERS[layer])
    if li is None:
        return kdb.Region()
    return kdb.Region(top.begin_shapes_rec(li)).merged()


@pytest.mark.parametrize("name", CELLS)
def test_built_cell_equals_fresh_compile(name):
    ly = _read(GDS / f"{name}.gds")
    assert ly.dbu == pytest.approx(0.001)
    tops = [c.name for c in ly.top_cells()]
    assert tops == [name]
    c = compile_cell(name)
    for layer, region in c.shapes.items():
        assert (_flat(ly, ly.top_cell(), layer) ^ region.merged()).is_empty(), layer


@pytest.mark.parametrize("name", CELLS)
def test_built_wrap_is_tap_cell_tap(name):
    ly = _read(GDS / f"{name}_wrap.gds")
    top = ly.top_cell()
    assert top.name == f"{name}_wrap"
    insts = sorted((i.trans.disp.x, ly.cell(i.cell_index).name) for i in top.each_inst())
    w_tap, w = compile_cell(TAP).width, compile_cell(name).width
    assert insts == [(0, TAP), (um2dbu(w_tap), name), (um2dbu(w_tap + w), TAP)]
    texts = {s.text.string for s in top.shapes(ly.find_layer(*LAYERS["Metal1.text"])).each()}
    assert texts == {p for p, _ in cell_module(name).PORTS}


def test_built_array_rows():
    ly = _read(GDS / "iltri_array.gds")
    top = ly.top_cell()
    assert top.name == "iltri_array"
    rows = {}
    for i in top.each_inst():
        rows.setdefault((i.trans.disp.y, i.trans.is_mirror()), []).append(
            (i.trans.disp.x, ly.cell(i.cell_index).name))
    h = um2dbu(TPL.site_h)
    assert sorted(rows) == [(0, False), (2 * h, False), (2 * h, True)]
    for row in rows.values():
        assert [n for _, n in sorted(row)] == array_row()
    names = array_row()
    assert names[0] == names[-1] == TAP
    # no run of cells between two taps longer than the latch-up distance
    limit = min(RULES["LU.a_ntap_dist"], RULES["LU.b_ptap_dist"])
    run = 0.0
    for n in names[1:]:
        run = 0.0 if n == TAP else run + compile_cell(n).width
        assert run <= limit, names
    pairs = set(zip(names, names[1:]))
    inner = [n for n in CELLS if n != TAP]
    for a, b in zip(inner, inner[1:]):
        assert (a, a) in pairs and (a, b) in pairs and (b, a) in pairs


def test_built_cells_library():
    ly = _read(GDS / "iltri_cells.gds")
    assert sorted(c.name for c in ly.top_cells()) == sorted(CELLS)
    assert all(stick_path(n).is_file() for n in CELLS)
