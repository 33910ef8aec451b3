"""The LEF view (Iltri specification, sections 3 and 4.5): the committed LEF
equals the one regenerated from the layout; every pin lies on its shape, holds
a Via1 on a track crossing and is named as the cell's ports; each signal pin's
antenna areas equal the layout's, the gate areas also the CDL's W x L and the
diffusion areas within 1 % of Magic's drain and source areas (the last
whole nm2 inside that limit on each side passes, one nm2 past it fails), and
the method reproduces the
kit's own LEF figures on kit cells; OpenROAD reads the library after the
kit's tech LEF. Then the cases of tests/cases/lef, each a patch to a copy. Of
a committed LEF: the fault lef_pin_off_shape of section 4.9 on every cell
with signal pins, one grid step past the zero tolerance (fails), and exactly
at it (passes), two pins' names swapped (each on the other's net), a pin
missing, a cut file, a SIZE one grid step off the prBoundary each way, an
antenna area halved, doubled or dropped, a gate and a diffusion area one nm2
(the smallest step the LEF writes) above and below the layout's. Of a layout: a cut GDS, no
prBoundary, a pin without its label, no layout at all."""
from __future__ import annotations

import math
import re
from decimal import Decimal
from fractions import Fraction
from pathlib import Path

import pytest
import yaml

from iltri import faults, lef
from iltri.cells import CELLS, cell_module
from iltri.tech import LAYERS, RULES, um2dbu

CASES = Path(__file__).parent / "cases" / "lef"
CASE_FILES = sorted(CASES.glob("*.yaml"))
MAX_STEPS = 2000   # the search for a pin's edge stops after this many grid steps


@pytest.fixture(scope="module")
def geoms():
    return {n: lef.read_cell(lef.gds_of(n), n) for n in CELLS}


def _committed(path: Path) -> str:
    assert path.is_file(), f"{path} not committed (run `python3 -m iltri.lef --commit`)"
    return path.read_text()


# --- committed against regenerated ---------------------------------------------
@pytest.mark.parametrize("cell", CELLS)
def test_committed_equals_regenerated(cell, geoms):
    regen = lef.cell_lef(cell, geoms[cell])
    assert _committed(lef.committed_lef(cell)) == regen
    assert lef.views_lef(cell).is_file() and lef.views_lef(cell).read_text() == regen


def test_library_committed_equals_regenerated(geoms):
    regen = lef.library_lef(geoms)
    assert _committed(lef.committed_lib_lef()) == regen
    assert lef.build_lib_lef().is_file() and lef.build_lib_lef().read_text() == regen


# --- checks on the committed LEF ---------------------------------------------------
@pytest.mark.parametrize("cell", CELLS)
def test_cell_lef_clean(cell, geoms):
    """SIZE, CLASS, SITE, grid; pins = PORTS; every pin on its shape; Via1 access."""
    assert lef.check_cell_lef(_committed(lef.committed_lef(cell)), cell, geoms[cell]) == []


def test_library_lef_clean(geoms):
    assert lef.check_library_lef(_committed(lef.committed_lib_lef()), geoms) == []


def test_openroad_reads_library(geoms):
    assert lef.openroad_read(lef.committed_lib_lef(), geoms) == []


def test_openroad_rejects_cut_library(geoms, tmp_path):
    text = _committed(lef.committed_lib_lef())
    cut = tmp_path / "iltri.lef"
    cut.write_text(text[: len(text) // 2])
    assert lef.openroad_read(cut, geoms) != []


def test_openroad_missing_fails(geoms, tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))        # a PATH without openroad
    assert lef.openroad_read(lef.committed_lib_lef(), geoms) == ["openroad not found"]


def test_openroad_without_kit_tech_lef_fails(geoms, tmp_path, monkeypatch):
    (tmp_path / "kit" / "ihp-sg13g2").mkdir(parents=True)   # a kit tree without its tech LEF
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "kit"))
    problems = lef.openroad_read(lef.committed_lib_lef(), geoms)
    assert problems and "tech LEF missing" in problems[0], problems


# --- the Via1 access rule, at its limit ----------------------------------------------
def test_via_fits_at_limit_only():
    """Metal1 exactly a Via1 plus its enclosure holds the via; one grid step less
    on any side does not."""
    import klayout.db as kdb

    h = um2dbu(RULES["V1.a_size"]) // 2
    e, ee = um2dbu(RULES["V1.c_m1_enc"]), um2dbu(RULES["V1.c1_m1_endenc"])
    g = lef.kit_grid_dbu()
    x, y = 2400, 2520
    for ex, ey in ((e, ee), (ee, e)):
        box = [x - h - ex, y - h - ey, x + h + ex, y + h + ey]
        assert lef.via_fits(kdb.Region(kdb.Box(*box)), x, y)
        for side, sign in ((0, 1), (1, 1), (2, -1), (3, -1)):
            less = list(box)
            less[side] += sign * g
            assert not lef.via_fits(kdb.Region(kdb.Box(*less)), x, y), (box, side)


# --- cases: patches to a copy of a committed LEF ------------------------------------
def _pin_block(lines: list[str], pin: str) -> tuple[int, int]:
    start = lines.index(f"  PIN {pin}")
    return start, lines.index(f"  END {pin}", start)


def _rect_lines(lines, pin):
    a, b = _pin_block(lines, pin)
    return [i for i in range(a, b) if lines[i].strip().startswith("RECT ")]


def _moved(line: str, dx: int, dy: int) -> str:
    head, nums = line.split("RECT ")
    x0, y0, x1, y1 = (um2dbu(float(v)) for v in nums.rstrip(" ;").split())
    return head + "RECT " + " ".join(lef.um(v) for v in (x0 + dx, y0 + dy, x1 + dx, y1 + dy)) + " ;"


def _net_metal1(cell: str, pin: str):
    """The layout's Metal1 polygons that carry the label `pin` (read here, apart
    from the code under test)."""
    import klayout.db as kdb

    ly = kdb.Layout()
    ly.read(str(lef.gds_of(cell)))
    top = ly.cell(cell)
    m1 = kdb.Region(top.begin_shapes_rec(ly.layer(*LAYERS["Metal1"]))).merged()
    pts = [t.bbox().center() for t in
           kdb.Texts(top.begin_shapes_rec(ly.layer(*LAYERS["Metal1.text"]))).each() if t.string == pin]
    assert pts, f"{cell}: no label {pin}"
    return kdb.Region([p for p in m1.each() if any(p.inside(q) for q in pts)])


def _edge_steps(text, cell, pin, idx, dx, dy) -> int:
    """How many grid steps the pin's RECT may move along (dx, dy) and stay on
    the Metal1 of its net (counted, at most MAX_STEPS)."""
    import klayout.db as kdb

    net = _net_metal1(cell, pin)
    lines = text.split("\n")
    x0, y0, x1, y1 = (um2dbu(float(v)) for v in
                      lines[_rect_lines(lines, pin)[idx]].split("RECT ")[1].rstrip(" ;").split())
    g = lef.kit_grid_dbu()
    for k in range(MAX_STEPS + 1):
        s = (k + 1) * g
        if not (kdb.Region(kdb.Box(x0 + s * dx, y0 + s * dy, x1 + s * dx, y1 + s * dy)) - net).is_empty():
            return k
    raise AssertionError(f"{cell}.{pin}: no edge within {MAX_STEPS} grid steps")


def _apply(case: dict, text: str) -> str:
    p = dict(case["patch"])
    op = p.pop("op")
    lines = text.split("\n")
    g = lef.kit_grid_dbu()
    if op == "move_rect":
        k = _edge_steps(text, case["cell"], p["pin"], p["rect"], p["dx"], p["dy"])
        steps = {"edge": k, "edge+1": k + 1}[p["steps"]]
        i = _rect_lines(lines, p["pin"])[p["rect"]]
        lines[i] = _moved(lines[i], steps * p["dx"] * g, steps * p["dy"] * g)
    elif op == "drop_pin":
        a, b = _pin_block(lines, p["pin"])
        del lines[a:b + 1]
    elif op == "swap_pin_names":
        a, b = p["pins"]
        swap = {f"  PIN {a}": f"  PIN {b}", f"  END {a}": f"  END {b}",
                f"  PIN {b}": f"  PIN {a}", f"  END {b}": f"  END {a}"}
        lines = [swap.get(ln, ln) for ln in lines]
    elif op in ("antenna_scale", "antenna_drop", "antenna_add"):
        a, b = _pin_block(lines, p["pin"])
        hits = [i for i in range(a, b) if lines[i].strip().startswith(p["statement"] + " ")]
        assert len(hits) == 1, f"{p['pin']}: {len(hits)} {p['statement']} lines"
        i = hits[0]
        if op == "antenna_drop":
            del lines[i]
        else:
            w = lines[i].split()
            n = round(float(w[1]) * 1e6)
            n = round(n * p["factor"]) if op == "antenna_scale" else n + p["nm2"]
            lines[i] = lines[i].replace(f" {w[1]} ", f" {lef.area_um2(n)} ")
    elif op == "cut":
        return text[: int(len(text) * p["keep_fraction"])]
    elif op == "size":
        i = next(j for j, ln in enumerate(lines) if ln.startswith("  SIZE "))
        m = re.fullmatch(r"  SIZE (\S+) BY (\S+) ;", lines[i])
        w = um2dbu(float(m.group(1))) + p.get("dx_steps", 0) * g
        h = um2dbu(float(m.group(2))) + p.get("dy_steps", 0) * g
        lines[i] = f"  SIZE {lef.um(w)} BY {lef.um(h)} ;"
    else:
        raise AssertionError(f"unknown patch op {op}")
    out = "\n".join(lines)
    assert out != text or op == "move_rect", "the patch changed nothing"
    return out


def _apply_gds(case: dict, src: Path, dst: Path) -> None:
    """Patch a copy of a cell's layout."""
    import klayout.db as kdb

    p = dict(case["patch"])
    op = p.pop("op")
    if op == "gds_remove":
        return          # dst is never written
    if op == "gds_cut":
        data = src.read_bytes()
        dst.write_bytes(data[: int(len(data) * p["keep_fraction"])])
        return
    ly = kdb.Layout()
    ly.read(str(src))
    top = ly.cell(case["cell"])
    if op == "gds_drop_layer":
        li = ly.find_layer(*LAYERS[p["layer"]])
        assert li is not None and not top.shapes(li).is_empty()
        top.shapes(li).clear()
    elif op == "gds_drop_label":
        sh = top.shapes(ly.find_layer(*LAYERS["Metal1.text"]))
        hits = [x for x in sh.each() if x.is_text() and x.text_string == p["label"]]
        assert hits, f"no label {p['label']}"
        for x in hits:
            sh.erase(x)
    else:
        raise AssertionError(f"unknown patch op {op}")
    ly.write(str(dst))


@pytest.mark.parametrize("case_file", CASE_FILES, ids=[c.stem for c in CASE_FILES])
def test_case(case_file, tmp_path):
    case = yaml.safe_load(case_file.read_text())
    cell = case["cell"]
    if case["patch"]["op"].startswith("gds_"):
        copy = tmp_path / f"{cell}.gds"
        _apply_gds(case, lef.gds_of(cell), copy)
        with pytest.raises(lef.LefError) as err:
            lef.cell_lef(cell, lef.read_cell(copy, cell))
        assert case["expect"] == "fail" and case["expect_text"] in str(err.value), err.value
        return
    geom = lef.read_cell(lef.gds_of(cell), cell)
    copy = tmp_path / f"{cell}.lef"
    copy.write_text(_apply(case, _committed(lef.committed_lef(cell))))
    problems = lef.check_cell_lef(copy.read_text(), cell, geom)
    if case["expect"] == "fail":
        assert problems, f"{case_file.name}: the LEF check passed a damaged LEF"
        assert any(case["expect_text"] in p for p in problems), problems
    else:
        _, macros = lef.parse_lef(copy.read_text())
        assert lef.check_on_shapes(macros[cell], geom) == []
        assert lef.check_names(macros[cell]) == [] and lef.check_header(macros[cell], geom) == []


def test_every_case_file_is_marked():
    """Each case file opens by saying what it is (a deliberate test bug or not)."""
    assert CASE_FILES
    for f in CASE_FILES:
        first = f.read_text().splitlines()[0]
        assert first.startswith(("# Deliberate test bug", "# Test case, not a bug")), f.name


# --- antenna areas (Iltri specification, section 3, item 3) -------------------------
KIT_GDS = Path("libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds")
KIT_LEF = Path("libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef")
KIT_CELLS = ["sg13g2_inv_1", "sg13g2_inv_2", "sg13g2_buf_2", "sg13g2_nand2_1"]
SIGNAL = ("input", "output", "inout")


def _kit_antenna(cell: str) -> dict[str, dict[str, float]]:
    """{pin: {ANTENNAGATEAREA|ANTENNADIFFAREA: um2}} of a MACRO of the kit's LEF."""
    text = (lef.pdk_root() / KIT_LEF).read_text()
    m = re.search(rf"^MACRO {cell}$(.*?)^END {cell}$", text, re.M | re.S)
    assert m, f"kit LEF has no MACRO {cell}"
    out, pin = {}, None
    for line in m.group(1).splitlines():
        w = line.split()
        if w[:1] == ["PIN"]:
            pin = w[1]
            out[pin] = {}
        elif w[:1] in (["ANTENNAGATEAREA"], ["ANTENNADIFFAREA"]) and pin:
            assert w[2:4] == ["LAYER", "Metal1"], line
            out[pin][w[0]] = float(w[1])
    return out


@pytest.mark.parametrize("cell", KIT_CELLS)
def test_antenna_method_gives_kit_figures(cell):
    """The layout method (iltri.antenna on the kit's GDS) gives the kit LEF's
    own figures, pin by pin, on kit cells."""
    import klayout.db as kdb

    from iltri import antenna

    ly = kdb.Layout()
    ly.read(str(lef.pdk_root() / KIT_GDS))
    got = antenna.net_areas(ly, ly.cell(cell))
    kit = _kit_antenna(cell)
    signal = [p for p, v in kit.items() if v]
    assert signal, f"{cell}: no antenna figures in the kit's LEF"
    for pin in signal:
        for key, val in kit[pin].items():
            mine = got[pin].gate_um2 if key == "ANTENNAGATEAREA" else got[pin].diff_um2
            assert abs(mine - val) < 1e-6, (cell, pin, key, mine, val)


def _cdl_gate_nm2(cell: str) -> dict[str, int]:
    """{net: sum of W x L (nm2) of the gates on it}, from the committed CDL
    written from the Hdl21 module (independent of the layout; read by
    `faults.devices`, the one reader of a cell's CDL devices). W is the
    width of all fingers together, as in the kit's CDL (sg13g2_buf_2's
    output NMOS: w=1.48u ng=2), so a device counts W x L x m."""
    out: dict[str, int] = {}
    for d in faults.devices(cell):
        out[d.g] = out.get(d.g, 0) + round(d.w_nm) * round(d.l_nm) * d.m
    return out


def _cdl_terminal_w_nm(cell: str) -> dict[str, int]:
    """{net: sum of W (nm) of the device channel terminals (drain, source) on it}."""
    out: dict[str, int] = {}
    for d in faults.devices(cell):
        for net in (d.d, d.s):
            out[net] = out.get(net, 0) + round(d.w_nm)
    return out


MAGIC_REL = Fraction(1, 100)  # Magic prints AD/AS to 4 digits; a halved or doubled area is far outside
_SI = {"": 1, "a": Fraction(1, 10**18), "f": Fraction(1, 10**15), "p": Fraction(1, 10**12),
       "n": Fraction(1, 10**9), "u": Fraction(1, 10**6), "m": Fraction(1, 10**3)}


def _exact_m2_to_nm2(text: str) -> Fraction:
    """A SPICE area in m2 as Magic writes it (`0.2516p`) -> nm2, exactly."""
    m = re.fullmatch(r"(\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)([a-zA-Z]?)", text)
    assert m and m.group(2).lower() in _SI, f"area not understood: {text!r}"
    return Fraction(Decimal(m.group(1))) * _SI[m.group(2).lower()] * 10**18


def _magic_diff_nm2(cell: str) -> dict[str, Fraction]:
    """{net: sum of the drain (ad) and source (as) areas of the devices on it},
    in nm2, exact, in Magic's extracted netlist of the cell (the extraction
    step's output): a second tool's count of the diffusion on each net (Magic
    splits a shared diffusion between its devices)."""
    from iltri import extract

    path = extract.pex_path(cell)
    assert path.is_file(), f"extracted netlist missing: {path} (run python3 -m iltri.extract)"
    out: dict[str, Fraction] = {}
    n = 0
    for line in path.read_text().splitlines():
        tok = line.split()
        if not tok or tok[0][0].upper() != "X" or len(tok) < 6 or not tok[5].startswith("sg13_lv_"):
            continue
        kv = dict(t.split("=", 1) for t in tok[6:] if "=" in t)
        assert "ad" in kv and "as" in kv, f"{path}: device without ad/as: {line}"
        for net, key in ((tok[1], "ad"), (tok[3], "as")):
            out[net] = out.get(net, Fraction(0)) + _exact_m2_to_nm2(kv[key])
        n += 1
    assert n, f"{path}: no devices read"
    return out


def _lef_antenna(text: str, cell: str):
    _, macros = lef.parse_lef(text)
    return macros[cell].pins


def cdl_antenna_problems(text: str, cell: str) -> list[str]:
    """The independent check of a cell LEF's antenna figures: each input's
    ANTENNAGATEAREA equals the CDL's sum of W x L on that pin; each output's
    ANTENNADIFFAREA is there, nonzero, within sane bounds of the W on its
    drains and sources in the CDL (at least W x (Cnt.a / 2 + Cnt.f), half a
    contacted diffusion shared by two gates, the least a contacted terminal
    has; at most W x 1 um), and within MAGIC_REL (1 %, at most, compared
    exactly in nm2) of the drain and source areas Magic's extraction gives
    the net."""
    ports = dict(cell_module(cell).PORTS)
    gates, ws = _cdl_gate_nm2(cell), _cdl_terminal_w_nm(cell)
    magic = _magic_diff_nm2(cell)
    least = um2dbu(RULES["Cnt.a_size"] / 2 + RULES["Cnt.f_to_gate"])
    p = []
    for n, pin in _lef_antenna(text, cell).items():
        d = ports[n]
        if d in ("input", "inout"):
            got = [a for a, _l, _m in pin.gate_area]
            if got != [gates.get(n, 0)] or not gates.get(n):
                p.append(f"{cell}.{n}: ANTENNAGATEAREA {got} nm2, CDL W x L {gates.get(n, 0)} nm2")
        if d == "output":
            got = [a for a, _l in pin.diff_area]
            w = ws.get(n, 0)
            if len(got) != 1 or not (0 < w * least <= got[0] <= w * 1000):
                p.append(f"{cell}.{n}: ANTENNADIFFAREA {got} nm2 outside "
                         f"[{w * least}, {w * 1000}] for W {w} nm on its terminals")
            elif n not in magic or abs(got[0] - magic[n]) > MAGIC_REL * magic[n]:
                p.append(f"{cell}.{n}: ANTENNADIFFAREA {lef.area_um2(got[0])} um2, Magic's "
                         f"drain and source areas "
                         f"{float(magic[n]) * 1e-6 if n in magic else None} um2")
        if d not in SIGNAL and (pin.gate_area or pin.diff_area):
            p.append(f"{cell}.{n}: antenna area on a supply pin")
    return p


SIGNAL_CELLS = [c for c in CELLS if any(d in SIGNAL for _, d in cell_module(c).PORTS)]


@pytest.mark.parametrize("cell", SIGNAL_CELLS)
def test_antenna_against_cdl(cell):
    assert cdl_antenna_problems(_committed(lef.committed_lef(cell)), cell) == []


def test_antenna_figures_kit_counterparts():
    """iltri_inv_x2 has the kit's sg13g2_inv_2 devices (W 2 x 0.74 / 2 x 1.12
    um): its A gate area equals the kit's. iltri_buf_x2's output stage has
    sg13g2_buf_2's (W 2 x 0.74 / 2 x 1.12 um): its X diffusion area equals
    the kit's 0.7068 um2. Its A gate area is not the kit's: its first stage
    is wider (W 0.74 / 1.12 um against the kit's 0.64 / 1.00 um), 0.2418 um2
    against the kit's 0.2132 um2."""
    inv = _lef_antenna(_committed(lef.committed_lef("iltri_inv_x2")), "iltri_inv_x2")
    kit = _kit_antenna("sg13g2_inv_2")
    assert inv["A"].gate_area[0][0] == round(kit["A"]["ANTENNAGATEAREA"] * 1e6)
    buf = _lef_antenna(_committed(lef.committed_lef("iltri_buf_x2")), "iltri_buf_x2")
    kit = _kit_antenna("sg13g2_buf_2")
    assert kit["X"]["ANTENNADIFFAREA"] == 0.7068 and kit["A"]["ANTENNAGATEAREA"] == 0.2132, kit
    assert [a for a, _l in buf["X"].diff_area] == [706800]
    assert [a for a, _l, _m in buf["A"].gate_area] == [241800]


def _with_area(text: str, pin: str, statement: str, nm2: int) -> str:
    """A copy of a cell LEF with one pin's statement set to nm2."""
    lines = text.split("\n")
    a, b = _pin_block(lines, pin)
    hits = [i for i in range(a, b) if lines[i].strip().startswith(statement + " ")]
    assert len(hits) == 1, f"{pin}: {len(hits)} {statement} lines"
    w = lines[hits[0]].split()
    lines[hits[0]] = lines[hits[0]].replace(f" {w[1]} ", f" {lef.area_um2(nm2)} ")
    out = "\n".join(lines)
    assert out != text
    return out


def test_lef_area_step_is_1nm2():
    """The LEF writes areas to 0.000001 um2 (1 nm2), and reads them back exactly:
    the +-1 nm2 cases of tests/cases/lef are one step of what it writes."""
    assert lef.area_um2(1) == "0.000001" and lef.area_um2(706801) == "0.706801"
    text = _committed(lef.committed_lef("iltri_buf_x2"))
    for n in (706799, 706801):
        pins = _lef_antenna(_with_area(text, "X", "ANTENNADIFFAREA", n), "iltri_buf_x2")
        assert pins["X"].diff_area == [(n, "Metal1")]


# outputs whose W bound (above) lies outside 1 % of Magic's figure on both
# sides; the buffers' X has exactly the least area of that bound, so an area
# 1 % lower fails that bound first
MAGIC_CELLS = [("iltri_inv_x1", "Y"), ("iltri_slg_and2_x1", "XF")]


@pytest.mark.parametrize("side", ["above", "below"])
@pytest.mark.parametrize("where", ["past", "inside"])
@pytest.mark.parametrize("cell,pin", MAGIC_CELLS)
def test_antenna_magic_limit(cell, pin, side, where):
    """The 1 % comparison with Magic's areas at its limit: an output's
    ANTENNADIFFAREA set to the last whole nm2 within 1 % of Magic's figure on
    each side passes the independent check; one nm2 further fails it."""
    magic = _magic_diff_nm2(cell)[pin]
    if side == "above":
        edge = math.floor(magic * (1 + MAGIC_REL))
        n = edge + 1 if where == "past" else edge
    else:
        edge = math.ceil(magic * (1 - MAGIC_REL))
        n = edge - 1 if where == "past" else edge
    assert (abs(n - magic) > MAGIC_REL * magic) == (where == "past")  # the case is what it says
    text = _with_area(_committed(lef.committed_lef(cell)), pin, "ANTENNADIFFAREA", n)
    problems = cdl_antenna_problems(text, cell)
    if where == "past":
        assert any(p.startswith(f"{cell}.{pin}: ANTENNADIFFAREA {lef.area_um2(n)} um2, Magic's")
                   for p in problems), problems
    else:
        assert problems == [], problems


@pytest.mark.parametrize("factor", [0.5, 2.0])
@pytest.mark.parametrize("statement,pin", [("ANTENNAGATEAREA", "A"), ("ANTENNADIFFAREA", "X")])
def test_antenna_cdl_check_catches(statement, pin, factor):
    """The independent check fails on a copy with an area halved or doubled."""
    text = _committed(lef.committed_lef("iltri_buf_x4"))
    bad = _apply({"cell": "iltri_buf_x4", "patch": {"op": "antenna_scale", "pin": pin,
                  "statement": statement, "factor": factor}}, text)
    assert bad != text
    assert cdl_antenna_problems(bad, "iltri_buf_x4") != []
