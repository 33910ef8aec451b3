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


# --- vertical strips (vstrip), their join to a strip, Metal2 and Via1 --------------
# A 6-site cell: strip A (from x = 0.40, bottom-aligned at 1.47) holds the uncontacted
# diffusion D (A.2, 0.38 long) that vstrip B, hanging under the row, joins.
# The tests below take their limits from the rules (iltri.tech) and these constants.
VBASE = """cell t sites 6
strip A nmos x=0.40 y0=1.47 w=0.74 : VSS@t4 [G] (D):0.38 [H] Y@t4
pcont A.1 t6
pcont A.3 t6
m1 G A.1 A.1,t8
m1 H A.3 A.3,t8
m1 VSS A.0 A.0,0
m1 Y A.4 A.4,t5
vstrip B nmos {opts} : {items}
m1 P B.0 2.60,B.0
"""
V_W = 0.74                                   # the vstrip's default W
END = round(RULES["Cnt.c_activ_enc"] + RULES["Cnt.a_size"] + RULES["Cnt.f_to_gate"], 6)
GATE_L = RULES["Gat.a_width"]
GD = RULES["Gat.d_to_activ"]
A_X = 0.40                                   # strip A's x
A_D_X0 = round(A_X + END + GATE_L, 6)        # x range of A.2 (D)
A_D_X1 = round(A_D_X0 + 0.38, 6)
JOIN_TOP = round(1.47 - RULES["Gat.c_endcap"] - GD, 6)   # where B's last diffusion ends
WIDTH6 = round(6 * TPL.site_w, 6)


def _vbase(opts: str = "y=0.45 x0=0.60 w=0.74 join=A.2", items: str = "P [K] (D)",
           extra: str = "") -> str:
    return VBASE.format(opts=opts, items=items) + extra


def _g(v: float) -> str:
    return f"{round(v, 6):g}"


def _channel(c, x, y) -> kdb.Box:
    """Bounding box of the gate channel (GatPoly over Activ) at (x, y)."""
    ch = (c.shapes["GatPoly"] & c.shapes["Activ"]).merged()
    hit = ch.interacting(_box(x - 0.001, y - 0.001, x + 0.001, y + 0.001))
    assert hit.count() == 1, (x, y)
    return hit.bbox()


def _um(box: kdb.Box) -> tuple:
    return tuple(round(v / 1000, 6) for v in (box.left, box.bottom, box.right, box.top))


def test_vbase_compiles_joined():
    """The joined vstrip: its device, its Activ one shape with strip A's,
    its last diffusion ending Gat.c + Gat.d below A's Activ, the neck as
    wide as A.2 less Gat.d at each of A's gates."""
    c = compile_text(_vbase())
    assert [d for d in c.devices if d[0] == "B"] == [("B", "nmos", "K", V_W, GATE_L)]
    assert c.shapes["Activ"].count() == 1
    neck = c.shapes["Activ"] & _box(0, JOIN_TOP, WIDTH6, 1.47)
    assert _um(neck.bbox()) == (round(A_D_X0 + GD, 6), JOIN_TOP, round(A_D_X1 - GD, 6), 1.47)
    # below the neck, B's last diffusion at B's full band
    assert (_box(0.60, JOIN_TOP - 0.005, 0.60 + V_W, JOIN_TOP) - c.shapes["Activ"]).is_empty()


def test_vstrip_devices_w_l_and_gate_net():
    """Per-gate W and L in a vstrip, left-aligned (x0) and right-aligned (x1):
    each channel is W wide in x and L tall in y, its gate on the written net;
    the gate poly has Gat.c end caps left and right; the contacts sit in the
    middle of the narrower neighbouring gate, their pads' end caps left and
    right."""
    text = ("cell t sites 6\nvstrip B nmos y=0.20 {align}={x} w=0.74 : P [K] Q [M:0.50:0.20] R\n"
            "m1 P B.0 2.60,B.0\nm1 Q B.2 2.60,B.2\nm1 R B.4 2.60,B.4\n")
    y0 = 0.20
    k_y = (y0 + END, y0 + END + GATE_L)
    m_y0 = round(k_y[1] + 2 * RULES["Cnt.f_to_gate"] + RULES["Cnt.a_size"], 6)
    m_y = (m_y0, round(m_y0 + 0.20, 6))
    for align, xa in (("x0", 0.60), ("x1", 1.34)):
        c = compile_text(text.format(align=align, x=xa))
        assert c.devices == [
            ("B", "nmos", "K", V_W, GATE_L), ("B", "nmos", "M", 0.50, 0.20)]
        k_x = (0.60, 1.34)
        m_x = (0.60, 1.10) if align == "x0" else (0.84, 1.34)
        for (x0, x1), (ya, yb) in ((k_x, k_y), (m_x, m_y)):
            box = _channel(c, (x0 + x1) / 2, (ya + yb) / 2)
            assert _um(box) == (round(x0, 6), round(ya, 6), round(x1, 6), round(yb, 6))
            cap = RULES["Gat.c_endcap"]
            poly = c.shapes["GatPoly"].interacting(_box(x0 + 0.01, ya + 0.01, x0 + 0.02, ya + 0.02))
            assert _um(poly.bbox())[0] == round(x0 - cap, 6)
            assert _um(poly.bbox())[2] == round(x1 + cap, 6)
        # the contact of Q (between K and the narrower M): M's band centre in x
        qx = round(sum(m_x) / 2, 6)
        qy = round((k_y[1] + m_y0) / 2, 6)
        cont = c.shapes["Cont"].interacting(_box(qx - 0.001, qy - 0.001, qx + 0.001, qy + 0.001))
        assert cont.count() == 1
        e = RULES["Cnt.a_size"] / 2 + RULES["M1.c1_cont_endenc"]
        w = RULES["M1.a_width"] / 2
        assert (_box(qx - e, qy - w, qx + e, qy + w) - c.shapes["Metal1"]).is_empty()


def test_vstrip_contact_position_limit():
    """`NET@X` in a vstrip is an x: the contact of P at Cnt.c inside either
    side of the band compiles, one grid step further out is refused."""
    c = RULES["Cnt.a_size"] / 2 + RULES["Cnt.c_activ_enc"]
    lo, hi = round(0.60 + c, 6), round(0.60 + V_W - c, 6)
    for x in (lo, hi):
        compile_text(_vbase(items=f"P@{_g(x)} [K] (D)"))
    for x in (lo - GRID_UM, hi + GRID_UM):
        with pytest.raises(StickError, match=r"x\.stick:9: contact of P at .*not enclosed"):
            compile_text(_vbase(items=f"P@{_g(x)} [K] (D)"), "x.stick")


def test_vstrip_options():
    """A vstrip takes y=, w=, l=, one of x0= / x1= and join=S.k; a strip
    takes no join=."""
    for opts in ("y=0.45 x=0.60 w=0.74", "y=0.45 x0=0.60 y0=1.00 w=0.74",
                 "y=0.45 x0=0.60 w=0.74 join=A.2 join=A.2", "y=0.45 x0=0.60 w=0.74 join=A",
                 "y=0.45 x0=0.60 w=0.74 foo=1", "y=0.45 y=0.50 x0=0.60 w=0.74",
                 "y=0.45 x0=0.60 w=0.74 l="):
        with pytest.raises(StickError, match=r"x\.stick:9: bad strip option"):
            compile_text(_vbase(opts=opts), "x.stick")
    for opts in ("x0=0.60 w=0.74 join=A.2", "y=0.45 w=0.74 join=A.2",
                 "y=0.45 x0=0.60 x1=1.34 w=0.74 join=A.2", "y=0.45 x0=0.60 join=A.2"):
        with pytest.raises(StickError, match=r"a strip needs y=, w= and one of x0= / x1="):
            compile_text(_vbase(opts=opts))
    with pytest.raises(StickError, match=r"x\.stick:2: bad strip option 'join=A\.2'"):
        compile_text(_base().replace("w=0.74 :", "w=0.74 join=A.2 :"), "x.stick")
    with pytest.raises(StickError, match=r"expected 'vstrip NAME"):
        compile_text(_vbase().replace(" : P [K] (D)", " P [K] (D)"))


def test_vstrip_ends():
    """The first diffusion is always contacted; the last one is contacted
    without join= and uncontacted with it."""
    with pytest.raises(StickError, match="strip end P must be contacted"):
        compile_text(_vbase(items="(P) [K] (D)"))
    with pytest.raises(StickError, match="strip end D must be contacted"):
        compile_text(_vbase(opts="y=0.45 x0=0.60 w=0.74"))
    compile_text(_vbase(opts="y=0.45 x0=0.60 w=0.74", items="P [K] D",
                        extra="m1 D B.2 2.60,B.2\n"))
    with pytest.raises(StickError, match=r"last diffusion of a joined vstrip is uncontacted"):
        compile_text(_vbase(items="P [K] D", extra="m1 D B.2 2.60,B.2\n"))


def test_join_target():
    with pytest.raises(StickError, match=r"x\.stick:9: join: no such strip 'Z'"):
        compile_text(_vbase(opts="y=0.45 x0=0.60 w=0.74 join=Z.2"), "x.stick")
    # the joined strip must come first
    lines = _vbase().splitlines(keepends=True)
    later = lines[0] + lines[8] + "".join(lines[1:8]) + lines[9]
    with pytest.raises(StickError, match=r"x\.stick:2: join: no such strip 'A'"):
        compile_text(later, "x.stick")
    for ref in ("A.1", "A.5", "B.2"):        # a gate, no such item, a vstrip (itself)
        with pytest.raises(StickError, match=rf"join: {re.escape(ref)} is not a diffusion of a strip"):
            compile_text(_vbase(opts=f"y=0.45 x0=0.60 w=0.74 join={ref}"))
    with pytest.raises(StickError, match=r"join: A\.2 is net D, the vstrip ends in E"):
        compile_text(_vbase(items="P [K] (E)"))


def test_join_reach_limit():
    """B's last gate may end one grid step below the end of B (its last
    diffusion is then one grid step long); ending at that height is refused."""
    y_ok = round(JOIN_TOP - END - GATE_L - GRID_UM, 6)
    c = compile_text(_vbase(opts=f"y={_g(y_ok)} x0=0.60 w=0.74 join=A.2"))
    assert c.shapes["Activ"].count() == 1
    box = _channel(c, 0.97, JOIN_TOP - GRID_UM - GATE_L / 2)
    assert _um(box)[3] == round(JOIN_TOP - GRID_UM, 6)
    with pytest.raises(StickError, match=rf"join: the vstrip reaches {JOIN_TOP:g}, above {JOIN_TOP:g}"):
        compile_text(_vbase(opts=f"y={_g(y_ok + GRID_UM)} x0=0.60 w=0.74 join=A.2"))


def test_join_end_below_the_lowest_neighbouring_gate():
    """Strip A top-aligned, its two gates at A.2 of unequal W, in both
    orders: B must end Gat.c + Gat.d below the lower (wider) gate's Activ.
    Taking the narrower gate's would let B reach 0.24 higher."""
    top = round(2.21 - 0.74 - RULES["Gat.c_endcap"] - GD, 6)
    assert top == JOIN_TOP
    y_ok = round(top - END - GATE_L - GRID_UM, 6)
    for gates in (("[G]", "[H:0.50]"), ("[G:0.50]", "[H]")):
        text = _vbase(opts=f"y={_g(y_ok)} x0=0.60 w=0.74 join=A.2").replace(
            "strip A nmos x=0.40 y0=1.47 w=0.74 : VSS@t4 [G] (D):0.38 [H] Y@t4",
            f"strip A nmos x=0.40 y1=2.21 w=0.74 : VSS {gates[0]} (D):0.38 {gates[1]} Y").replace(
            "m1 Y A.4 A.4,t5", "m1 Y A.4 A.4,t6")
        c = compile_text(text)
        assert c.shapes["Activ"].count() == 1, gates
        with pytest.raises(StickError, match=rf"join: the vstrip reaches {top:g}, above {top:g}"):
            compile_text(text.replace(f"y={_g(y_ok)}", f"y={_g(y_ok + GRID_UM)}"))


def test_join_neck_width_limit():
    """The neck spans A.2 less Gat.d at each of A's gates, cut to B's band: B
    shifted left or right until the neck is Act.a wide compiles, one grid
    step further is refused."""
    act_a = RULES["Act.a_width"]
    left = round(A_D_X0 + GD + act_a - V_W, 6)      # B's right edge Act.a inside the window
    right = round(A_D_X1 - GD - act_a, 6)           # B's left edge Act.a inside the window
    for x0, bad in ((left, round(left - GRID_UM, 6)), (right, round(right + GRID_UM, 6))):
        c = compile_text(_vbase(opts=f"y=0.45 x0={_g(x0)} w=0.74 join=A.2"))
        neck = c.shapes["Activ"] & _box(0, JOIN_TOP, WIDTH6, 1.47)
        assert round(neck.bbox().width() / 1000, 6) == act_a
        with pytest.raises(StickError, match=rf"x\.stick:9: join: the neck to A\.2 is "
                                             rf"{act_a - GRID_UM:g} wide, below Act\.a"):
            compile_text(_vbase(opts=f"y=0.45 x0={_g(bad)} w=0.74 join=A.2"), "x.stick")


def test_join_neck_at_a_strip_end():
    """Joined to A's end diffusion A.0: no Gat.d on the strip-end side, the
    neck starts at A's x."""
    c = compile_text(_vbase(opts="y=0.45 x0=0.18 w=0.74 join=A.0", items="P [K] (VSS)"))
    neck = c.shapes["Activ"] & _box(0, JOIN_TOP, WIDTH6, 1.47)
    assert _um(neck.bbox()) == (A_X, JOIN_TOP, round(A_X + END - GD, 6), 1.47)


def test_join_neck_within_the_last_gate_band():
    """B's gates of unequal W, in both orders: the neck is as wide as A.2's
    window and B's last gate's band both allow, so the Activ above that gate
    (its last diffusion and the neck) holds no step that comes within Gat.d
    of the gate's poly end caps (the rule the compiler keeps between
    neighbouring gates of unequal W). A.2 is made 1.00 long so that B's band,
    not A.2, limits the neck on the wide-first side. Cut to the band of the
    wider gate, the neck fails the first order; cut to the narrower, the
    second."""
    window_hi = round(A_D_X0 + 1.00 - GD, 6)
    for items, last_w in (("P [K] (E) [L:0.30:0.14] (D)", 0.30),
                          ("P [K:0.30:0.14] (E) [L] (D)", 0.74)):
        text = _vbase(opts="y=0.20 x0=1.02 w=0.74 join=A.2", items=items).replace(
            "(D):0.38", "(D):1.00")
        c = compile_text(text)
        neck = c.shapes["Activ"] & _box(0, JOIN_TOP, WIDTH6, 1.47)
        assert _um(neck.bbox()) == (1.02, JOIN_TOP, min(window_hi, round(1.02 + last_w, 6)), 1.47), items


def test_vstrip_row_band_limits():
    """A lone vstrip (P [K] Q, 2 END + L long): nmos up to NW.d below the
    NWell; pmos from NW.c inside the NWell up to pSD.c inside the pSD band.
    At each limit it compiles, one grid step past it it does not."""
    length = round(2 * END + GATE_L, 6)
    text = ("cell t sites 6\nvstrip B {mos} y={y} x0=0.60 w=0.74 : P [K] Q\n"
            "m1 P B.0 2.60,B.0\nm1 Q B.2 2.60,B.2\n")
    n_top = round(TPL.nwell_y0 - STICK_RULES["NW.d_nactiv_space"] - length, 6)
    p_bot = round(TPL.nwell_y0 + RULES["NW.c_pactiv_enc"], 6)
    p_top = round(TPL.psd_y1 - RULES["pSD.c_pactiv_enc"] - length, 6)
    for mos, ok, bad, msg in (("nmos", n_top, n_top + GRID_UM, "reaches into the NWell"),
                              ("pmos", p_bot, p_bot - GRID_UM, "leaves the PMOS band"),
                              ("pmos", p_top, p_top + GRID_UM, "leaves the PMOS band")):
        compile_text(text.format(mos=mos, y=_g(ok)))
        with pytest.raises(StickError, match=rf"x\.stick:2: {mos} strip B {msg}"):
            compile_text(text.format(mos=mos, y=_g(bad)), "x.stick")


LONE_V = ("cell t sites 6\nvstrip B nmos y=0.45 {align}={x} w=0.74 : P [K] Q\n"
          "m1 P B.0 B.0,t4\nm1 Q B.2 B.2,t5\n")


def test_vstrip_activ_outside_cell_fails():
    for align, x in (("x0", -GRID_UM), ("x1", WIDTH6 + GRID_UM)):
        with pytest.raises(StickError, match=r"x\.stick:2: strip B leaves the cell"):
            compile_text(LONE_V.format(align=align, x=_g(x)), "x.stick")


def test_vstrip_inside_cell_limit():
    """A vstrip's gate poly runs Gat.c past its Activ at both sides, so the
    vstrip lies inside the cell when its poly does: x0 = Gat.c and x1 =
    W - Gat.c compile, one grid step further out is refused."""
    cap = RULES["Gat.c_endcap"]
    for align, ok, bad in (("x0", cap, cap - GRID_UM),
                           ("x1", WIDTH6 - cap, WIDTH6 - cap + GRID_UM)):
        c = compile_text(LONE_V.format(align=align, x=_g(ok)))
        assert _um(c.shapes["GatPoly"].bbox())[0] >= 0
        assert _um(c.shapes["GatPoly"].bbox())[2] <= WIDTH6
        with pytest.raises(StickError, match="leaves the cell|outside the cell"):
            compile_text(LONE_V.format(align=align, x=_g(bad)))


def test_vstrip_pcont_is_an_x():
    """`pcont` on a vstrip's gate takes an x: a contact beside the band
    compiles and is the gate's anchor; a track is refused; an x on the
    band's edge compiles, one grid step into it is refused (the poly reach
    check alone: where the pad meets the Activ is left to the kit's DRC)."""
    c = compile_text(_vbase(extra="pcont B.1 2.00\nm1 K B.1 2.00,0.30 2.60,0.30\n"))
    yc = round(0.45 + END + GATE_L / 2, 6)
    cont = c.shapes["Cont"].interacting(_box(1.999, yc - 0.001, 2.001, yc + 0.001))
    assert cont.count() == 1
    with pytest.raises(StickError, match=r"x 't2' is not a number"):
        compile_text(_vbase(extra="pcont B.1 t2\n"))
    for x in (0.60, 0.60 + V_W):
        compile_text(_vbase(extra=f"pcont B.1 {_g(x)}\nm1 K B.1 {_g(x)},0.30 2.60,0.30\n"))
    for x in (0.60 + GRID_UM, 0.60 + V_W - GRID_UM):
        with pytest.raises(StickError, match=rf"B\.1: x={_g(x)} lies on the gate"):
            compile_text(_vbase(extra=f"pcont B.1 {_g(x)}\n"))


def test_poly_between_strip_and_vstrip_gates():
    """Two vstrip gates at the same y are joined by `poly`; one grid step
    apart in y they are refused, and so is a strip's gate with a vstrip's."""
    two = ("cell t sites 8\n"
           "vstrip B nmos y={yb} x0=0.30 w=0.74 : P [K] Q\n"
           "vstrip C nmos y=0.45 x0=1.80 w=0.74 : R [K] S\n"
           "m1 P B.0 B.0,t4\nm1 Q B.2 B.2,t5\nm1 R C.0 C.0,t4\nm1 S C.2 C.2,t5\n"
           "poly B.1 C.1\n")
    c = compile_text(two.format(yb="0.45"))
    assert c.shapes["GatPoly"].count() == 1
    for yb in ("0.44", "0.46"):
        with pytest.raises(StickError, match=r"x\.stick:8: poly joins two gates at the same x"):
            compile_text(two.format(yb=yb), "x.stick")
    # B from y = A_X: its gate spans in y (A_X + END .. + L) the numbers that
    # A's gate spans in x; still refused
    y_b = A_X
    for stmt in ("poly A.1 B.1", "poly B.1 A.1"):
        with pytest.raises(StickError, match=r"poly joins two gates at the same x \(y in vstrips\)"):
            compile_text(_vbase(opts=f"y={_g(y_b)} x0=0.60 w=0.74 join=A.2", extra=stmt + "\n"))


def test_pbar_on_a_vstrip_gate_fails():
    for stmt in ("pbar B.1 A.1 t3", "pbar A.1 B.1 t3", "pbar B.1 2.00 t3"):
        with pytest.raises(StickError, match=r"x\.stick:11: pbar joins gates of strips, not of vstrips"):
            compile_text(_vbase(extra=stmt + "\n"), "x.stick")


# --- m2 and via ---------------------------------------------------------------
M2_W = RULES["M2.a_width"]
M2_STEPS = math.ceil(round((RULES["M2.area"] / M2_W - M2_W) / GRID_UM, 6))   # shortest wire


def test_m2_area_limit():
    """A lone Metal2 wire, horizontal and vertical: the shortest one that
    reaches M2.area compiles, one grid step shorter is refused."""
    n = M2_STEPS
    for wire, start in (("m2 N 1.00,t9 {v},t9", 1.00), ("m2 N 1.00,3.00 1.00,{v}", 3.00)):
        c = compile_text(_base() + wire.format(v=_g(start + n * GRID_UM)) + "\n")
        assert c.shapes["Metal2"].area() * 1e-6 == pytest.approx(RULES["M2.area"])
        with pytest.raises(StickError, match=r"Metal2 shape at .* is smaller than 0.144 um2 \(M2\.area\)"):
            compile_text(_base() + wire.format(v=_g(start + (n - 1) * GRID_UM)) + "\n")


def test_m2_area_each_shape():
    """Two Metal2 wires, one just below M2.area, in both orders: the short
    one is refused and named by its lower left corner."""
    ok = f"m2 N 0.30,t9 {_g(0.30 + M2_STEPS * GRID_UM)},t9\n"
    short = f"m2 N 1.00,t10 {_g(1.00 + (M2_STEPS - 1) * GRID_UM)},t10\n"
    corner = rf"\({_g(1.00 - M2_W / 2)}, {_g(TPL.m1_pitch * 10 - M2_W / 2)}\)"
    for text in (ok + short, short + ok):
        with pytest.raises(StickError, match=rf"Metal2 shape at {corner} .*M2\.area"):
            compile_text(_base() + text)


def test_m2_area_counts_the_merged_via_landing():
    """A wire one grid step short of M2.area compiles with a via at its end:
    the area check reads the merged Metal2 (the landing's M2.c1 end adds to
    the wire's half-width end)."""
    x1 = _g(1.00 + (M2_STEPS - 1) * GRID_UM)
    compile_text(_base() + f"m1 N 1.00,t9 {x1},t9\nm2 N 1.00,t9 {x1},t9\nvia {x1},t9 h\n")


def test_m2_leaves_the_cell_limit():
    """Every point of an m2 wire keeps M2.a/2 inside the cell in x: at the
    limit on either side it compiles; one grid step out, at the first, the
    last or a middle point while the others are inside, it is refused."""
    width = 4 * TPL.site_w
    lo, hi = M2_W / 2, round(width - M2_W / 2, 6)
    for x in (lo, hi):
        compile_text(_base() + f"m2 N {_g(x)},t8 {_g(x)},t10\n")
    for x in (lo - GRID_UM, hi + GRID_UM):
        for wire in (f"m2 N {_g(x)},t9 0.96,t9", f"m2 N 0.96,t9 {_g(x)},t9",
                     f"m2 N 0.96,t8 0.96,t9 {_g(x)},t9 {_g(x)},t10 0.96,t10"):
            with pytest.raises(StickError, match=r"x\.stick:9: Metal2 wire of N leaves the cell"):
                compile_text(_base() + wire + "\n", "x.stick")


def test_m2_arguments():
    with pytest.raises(StickError, match=r"expected 'm2 NET POINT POINT \.\.\.'"):
        compile_text(_base() + "m2 N 1.00,t9\n")
    with pytest.raises(StickError, match="is not horizontal or vertical"):
        compile_text(_base() + "m2 N 0.50,t9 1.50,t10\n")


def test_via_landings():
    """`via P h` and `via P v`: Via1 V1.a square at P; Metal1 V1.c / V1.c1
    and Metal2 M2.c / M2.c1 round it, long side as written. The via sits on
    a vertical m1 and m2 wire, so only an `h` landing covers the long side
    across it."""
    from iltri.stick import M2_C, M2_C1
    v = RULES["V1.a_size"] / 2
    x, y = 0.96, TPL.m1_pitch * 9
    for pad in ("h", "v"):
        c = compile_text(_base() + f"m1 N 0.96,t8 0.96,t10\nm2 N 0.96,t8 0.96,t10\nvia 0.96,t9 {pad}\n")
        assert _um(c.shapes["Via1"].bbox()) == tuple(round(a, 6) for a in (x - v, y - v, x + v, y + v))
        for layer, side, end in (("Metal1", RULES["V1.c_m1_enc"], RULES["V1.c1_m1_endenc"]),
                                 ("Metal2", M2_C, M2_C1)):
            hx, hy = (v + end, v + side) if pad == "h" else (v + side, v + end)
            assert (_box(x - hx, y - hy, x + hx, y + hy) - c.shapes[layer]).is_empty(), (pad, layer)
            if pad == "h":       # wider than the vertical wire: drawn by the via
                assert hx > max(RULES["M1.a_width"], M2_W) / 2
    assert (M2_C, M2_C1) == (0.005, 0.05)    # the kit's DRC deck: M2.c, M2.c1


def test_via_needs_its_wires():
    """A via's landings alone are below M1.area and M2.area."""
    with pytest.raises(StickError, match=r"M1\.area"):
        compile_text(_base() + "via 0.96,t9\n")
    with pytest.raises(StickError, match=r"M2\.area"):
        compile_text(_base() + "m1 N 0.50,t9 1.50,t9\nvia 0.96,t9\n")


def test_via_arguments_and_grid():
    for stmt in ("via", "via 0.96,t9 x", "via 0.96,t9 h v"):
        with pytest.raises(StickError, match=r"x\.stick:9: expected 'via POINT \[h\|v\]'"):
            compile_text(_base() + stmt + "\n", "x.stick")
    for pt in ("0.962,t9", "0.96,3.782"):
        with pytest.raises(StickError, match=r"x\.stick:11: .*off the 0.005 um grid"):
            compile_text(_base() + f"m1 N 0.50,t9 1.50,t9\nm2 N 0.50,t9 1.50,t9\nvia {pt}\n",
                         "x.stick")


def test_via_inside_cell_limit():
    """A via's Metal1 and Metal2 landings lie inside the cell: with the long
    side across the cell edge (h) and along it (v), the via whose widest
    landing touches the edge compiles, one grid step further out is refused.
    Its wires run at the via's x, where they stay inside the cell."""
    from iltri.stick import M2_C, M2_C1
    v = RULES["V1.a_size"] / 2
    width = 4 * TPL.site_w
    text = "m1 N {x},t8 {x},t10\nm2 N {x},t8 {x},t10\nvia {x},t9 {pad}\n"
    for pad, half in (("h", v + max(RULES["V1.c1_m1_endenc"], M2_C1)),
                      ("v", v + max(RULES["V1.c_m1_enc"], M2_C))):
        for ok, bad in ((half, half - GRID_UM), (width - half, width - half + GRID_UM)):
            c = compile_text(_base() + text.format(x=_g(ok), pad=pad))
            for layer in ("Metal1", "Metal2", "Via1"):
                b = _um(c.shapes[layer].bbox())
                assert b[0] >= 0 and b[2] <= width, (pad, ok, layer)
            with pytest.raises(StickError, match="leaves the cell|outside the cell"):
                compile_text(_base() + text.format(x=_g(bad), pad=pad))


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
