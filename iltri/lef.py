"""The LEF view, generated from the layout (Iltri specification, sections 3
and 4.5), and its checks.

Per cell, from build/gds/<cell>.gds (top cell = cell name, 1 nm database
unit): SIZE from the prBoundary (189/4) box, whose lower left corner must be
the origin; one PIN per Metal1.pin (8/2) shape group, named by the Metal1.text
(8/25) label on it, DIRECTION and USE from the cell's PORTS; OBS from the
Metal1 that is not pin and from any Metal2. Writes build/views/<cell>/<cell>.lef
and build/lib/iltri.lef (the IltriSite SITE from the template, then every
MACRO). `python3 -m iltri.lef` generates and checks; `--commit` then copies the
files to cells/<cell>/<cell>.lef and lib/iltri.lef.

Antenna data (Iltri specification, section 3, item 3), as the kit's LEF gives
it: each input pin `ANTENNAMODEL OXIDE1 ;` and `ANTENNAGATEAREA a LAYER
Metal1 ;`, each output pin `ANTENNADIFFAREA a LAYER Metal1 ;` (an input that
also reaches diffusion gets its ANTENNADIFFAREA too), in um2, exact at the
1 nm database unit. The areas come from the layout's own netlist
(`iltri.antenna`: KLayout's LayoutToNetlist, nets named by their labels):
gate area = GatPoly over Activ on the pin's net, diffusion area = Activ
outside GatPoly contacted by it.

The checks read a LEF back (a parser for the subset written here; anything
else is an error) and compare it with the layout:
  - SIZE equals the prBoundary, CLASS fits the cell kind, SITE is IltriSite;
  - pin names equal the cell's PORTS, DIRECTION and USE follow them;
  - every number lies on the kit's manufacturing grid;
  - every pin RECT lies inside the Metal1 (8/0) of the same net in the layout
    (the Metal1 shape that carries the pin's label), with zero tolerance: at a
    1 nm database unit the LEF numbers are exact, so one grid step off fails;
  - every signal pin holds a Via1 (V1.a square, V1.c enclosure on two sides,
    V1.c1 line-end enclosure on the other two, either way round) centred on a
    Metal1-track / Metal2-track crossing of `template().pin_access_points`;
  - every signal pin's antenna areas equal the layout's, and no pin carries
    others;
  - OpenROAD reads the library LEF after the kit's tech LEF.
"""
from __future__ import annotations

import argparse
import re
import shutil
import subprocess
import sys
import tempfile
from dataclasses import dataclass, field
from functools import lru_cache
from pathlib import Path

from .antenna import AntennaError, Areas, net_areas
from .cells import CELLS, cell_dir, cell_module
from .spec import BUILD, LIB_DIR, build_dir, kit_env, pdk_root
from .tech import DBU_UM, LAYERS, RULES, template, um2dbu

KIT_TECH_LEF = Path("libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef")
LIB_NAME = "iltri"
CLASS_BY_KIND = {"logic": "CORE", "tap": "CORE WELLTAP", "fill": "CORE SPACER"}
PIN_KIND = {                       # PORTS direction -> (DIRECTION, USE)
    "input": ("INPUT", "SIGNAL"),
    "output": ("OUTPUT", "SIGNAL"),
    "inout": ("INOUT", "SIGNAL"),
    "power": ("INOUT", "POWER"),
    "ground": ("INOUT", "GROUND"),
}
OBS_LAYERS = ("Metal1", "Metal2")
ANTENNA_MODEL = "OXIDE1"           # the kit's LEF: every input pin's gate area is OXIDE1
ANTENNA_LAYER = "Metal1"           # the pin layer, as in the kit's LEF
HEADER = ('VERSION 5.8 ;\nBUSBITCHARS "[]" ;\nDIVIDERCHAR "/" ;\n')


class LefError(ValueError):
    """A layout that cannot give a LEF, or a LEF that does not parse."""


# --- The kit ---------------------------------------------------------------
def tech_lef() -> Path:
    p = pdk_root() / KIT_TECH_LEF
    if not p.is_file():
        raise FileNotFoundError(f"kit tech LEF missing: {p}")
    return p


@lru_cache(maxsize=None)
def kit_grid_dbu() -> int:
    """The kit's manufacturing grid (MANUFACTURINGGRID of its tech LEF), in dbu."""
    m = re.search(r"^\s*MANUFACTURINGGRID\s+([0-9.]+)\s*;", tech_lef().read_text(), re.M)
    if not m:
        raise LefError("kit tech LEF has no MANUFACTURINGGRID")
    return um2dbu(float(m.group(1)))


# --- Geometry read from the layout -------------------------------------------
@dataclass
class CellGeom:
    name: str
    boundary: tuple[int, int, int, int]               # dbu
    pins: dict[str, list[tuple[int, int, int, int]]]  # from Metal1.pin, by label
    obs: dict[str, list[tuple[int, int, int, int]]]   # layer -> rects
    nets: dict[str, object]                           # label -> Metal1 (8/0) Region of that net
    antenna: dict[str, Areas] = field(default_factory=dict)  # label -> gate and diffusion area


def _boxes(region) -> list[tuple[int, int, int, int]]:
    """Rectangles covering a Manhattan region exactly, in a fixed order."""
    out = []
    for poly in region.merged().each():
        parts = [poly] if poly.is_box() else poly.decompose_trapezoids(poly.TD_simple)
        for p in parts:
            if not p.is_box():
                raise LefError(f"non-Manhattan shape {poly}")
            b = p.bbox()
            out.append((b.left, b.bottom, b.right, b.top))
    return sorted(out)


def _labels(kdb, ly, cell, layer_key):
    li = ly.find_layer(*LAYERS[layer_key])
    if li is None:
        return []
    return [(t.string, t.bbox().center()) for t in kdb.Texts(cell.begin_shapes_rec(li)).each()]


def _region(kdb, ly, cell, layer_key):
    li = ly.find_layer(*LAYERS[layer_key])
    return kdb.Region() if li is None else kdb.Region(cell.begin_shapes_rec(li)).merged()


def _group_by_label(polys, labels, what: str, every: bool) -> dict[str, object]:
    """label -> Region of the polygons that carry it; raises on a polygon with
    two different labels, on a label that lies on no polygon and, with
    `every`, on a polygon without a label."""
    import klayout.db as kdb

    out: dict[str, object] = {}
    placed = [False] * len(labels)
    for poly in polys:
        names = set()
        for i, (n, pt) in enumerate(labels):
            if poly.inside(pt):
                names.add(n)
                placed[i] = True
        if len(names) > 1:
            raise LefError(f"one {what} shape carries labels {sorted(names)}")
        if every and not names:
            raise LefError(f"a {what} shape at {poly.bbox()} carries no label")
        for n in names:
            out.setdefault(n, kdb.Region()).insert(poly)
    for (n, pt), ok in zip(labels, placed):
        if not ok:
            raise LefError(f"label {n} at {pt} lies on no {what} shape")
    return out


def read_cell(gds: Path, name: str) -> CellGeom:
    import klayout.db as kdb

    if not Path(gds).is_file():
        raise LefError(f"layout missing: {gds}")
    ly = kdb.Layout()
    try:
        ly.read(str(gds))
    except Exception as exc:  # noqa: BLE001 - any read error is a LEF failure
        raise LefError(f"{gds}: layout does not read: {exc}") from None
    if abs(ly.dbu - DBU_UM) > 1e-12:
        raise LefError(f"{gds}: database unit {ly.dbu} um, not {DBU_UM}")
    cell = ly.cell(name)
    if cell is None:
        raise LefError(f"{gds}: no cell {name}")
    bnd = _region(kdb, ly, cell, "prBoundary")
    if bnd.count() != 1 or not bnd[0].is_box():
        raise LefError(f"{name}: prBoundary is not one rectangle ({bnd.count()} shapes)")
    b = bnd.bbox()
    if (b.left, b.bottom) != (0, 0):
        raise LefError(f"{name}: prBoundary starts at ({b.left}, {b.bottom}), not the origin")
    labels = _labels(kdb, ly, cell, "Metal1.text")
    pin_reg = _region(kdb, ly, cell, "Metal1.pin")
    m1 = _region(kdb, ly, cell, "Metal1")
    if not (pin_reg - m1).is_empty():
        raise LefError(f"{name}: Metal1.pin drawn where there is no Metal1")
    pins = {n: _boxes(r) for n, r in _group_by_label(list(pin_reg.each()), labels, "Metal1.pin", True).items()}
    nets = _group_by_label(list(m1.each()), labels, "Metal1", False)
    obs = {"Metal1": _boxes(m1 - pin_reg), "Metal2": _boxes(_region(kdb, ly, cell, "Metal2"))}
    try:
        antenna = net_areas(ly, cell)
    except AntennaError as exc:
        raise LefError(f"{name}: antenna areas: {exc}") from None
    return CellGeom(name, (b.left, b.bottom, b.right, b.top), pins,
                    {k: v for k, v in obs.items() if v}, nets, antenna)


# --- Writing ---------------------------------------------------------------
def um(v: int) -> str:
    """dbu -> LEF micrometres, exact at 1 nm, no trailing zeros."""
    s = f"{v * DBU_UM:.3f}".rstrip("0").rstrip(".")
    return "0" if s in ("-0", "") else s


def area_um2(nm2: int) -> str:
    """nm2 -> LEF um2, exact, no trailing zeros."""
    s = f"{nm2 * 1e-6:.6f}".rstrip("0").rstrip(".")
    return "0" if s in ("-0", "") else s


def antenna_expected(name: str, pin: str, direction: str,
                     geom: CellGeom) -> tuple[list[tuple[int, str, str]], list[tuple[int, str]]]:
    """The antenna statements one pin must carry, from the layout, as the
    kit's LEF gives them: (gate statements [(area nm2, layer, oxide model)],
    diffusion statements [(area nm2, layer)]). Gate area on inputs (with the
    oxide model), diffusion area on outputs and on any input that reaches
    diffusion, nothing on supply pins. The one statement of this rule: the
    writer (`antenna_lines`) and the check (`check_antenna`) both use it.
    Raises on a signal pin without a labelled net, an input without gate
    area or an output without diffusion area (the layout's net reaches
    nothing)."""
    if direction not in ("input", "output", "inout"):
        return [], []
    a = geom.antenna.get(pin)
    if a is None:
        raise LefError(f"{name}.{pin}: no labelled net in the layout for its antenna areas")
    if direction in ("input", "inout") and a.gate_nm2 <= 0:
        raise LefError(f"{name}.{pin}: input pin without gate area in the layout")
    if direction == "output" and a.diff_nm2 <= 0:
        raise LefError(f"{name}.{pin}: output pin without diffusion area in the layout")
    gate = [(a.gate_nm2, ANTENNA_LAYER, ANTENNA_MODEL)] if direction in ("input", "inout") else []
    diff = [(a.diff_nm2, ANTENNA_LAYER)] if a.diff_nm2 > 0 else []
    return gate, diff


def antenna_lines(name: str, pin: str, direction: str, geom: CellGeom) -> list[str]:
    """The antenna statements of one pin (`antenna_expected`) as LEF lines:
    the diffusion area first, then the oxide model and the gate area."""
    gate, diff = antenna_expected(name, pin, direction, geom)
    out = [f"    ANTENNADIFFAREA {area_um2(a)} LAYER {layer} ;" for a, layer in diff]
    for a, layer, model in gate:
        out += [f"    ANTENNAMODEL {model} ;",
                f"    ANTENNAGATEAREA {area_um2(a)} LAYER {layer} ;"]
    return out


def _rect(r) -> str:
    return "RECT " + " ".join(um(v) for v in r) + " ;"


def macro_text(name: str, geom: CellGeom) -> str:
    mod = cell_module(name)
    ports = [p for p, _ in mod.PORTS]
    if sorted(geom.pins) != sorted(ports):
        raise LefError(f"{name}: pins in the layout {sorted(geom.pins)} are not the ports {sorted(ports)}")
    if mod.KIND not in CLASS_BY_KIND:
        raise LefError(f"{name}: unknown KIND {mod.KIND!r}")
    _, _, w, h = geom.boundary
    t = template()
    L = [f"MACRO {name}", f"  CLASS {CLASS_BY_KIND[mod.KIND]} ;", "  ORIGIN 0 0 ;",
         f"  FOREIGN {name} 0 0 ;", f"  SIZE {um(w)} BY {um(h)} ;", "  SYMMETRY X Y ;",
         f"  SITE {t.site_name} ;"]
    for pname, direction in mod.PORTS:
        d, use = PIN_KIND[direction]
        L += [f"  PIN {pname}", f"    DIRECTION {d} ;", f"    USE {use} ;"]
        if use in ("POWER", "GROUND"):
            L.append("    SHAPE ABUTMENT ;")
        L += antenna_lines(name, pname, direction, geom)
        L += ["    PORT", "      LAYER Metal1 ;"]
        L += [f"        {_rect(r)}" for r in geom.pins[pname]]
        L += ["    END", f"  END {pname}"]
    if geom.obs:
        L.append("  OBS")
        for layer in OBS_LAYERS:
            if geom.obs.get(layer):
                L.append(f"    LAYER {layer} ;")
                L += [f"      {_rect(r)}" for r in geom.obs[layer]]
        L.append("  END")
    L.append(f"END {name}")
    return "\n".join(L) + "\n"


def site_text() -> str:
    t = template()
    return (f"SITE {t.site_name}\n  CLASS CORE ;\n  SYMMETRY Y ;\n"
            f"  SIZE {um(um2dbu(t.site_w))} BY {um(um2dbu(t.site_h))} ;\nEND {t.site_name}\n")


def _file(body: list[str]) -> str:
    return ("# Iltri cell library LEF, generated from the layout by python3 -m iltri.lef.\n"
            + HEADER + "\n" + "\n".join(body) + "\nEND LIBRARY\n")


def cell_lef(name: str, geom: CellGeom) -> str:
    return _file([macro_text(name, geom)])


def library_lef(geoms: dict[str, CellGeom]) -> str:
    return _file([site_text()] + [macro_text(n, geoms[n]) for n in CELLS])


def gds_of(name: str) -> Path:
    return BUILD / "gds" / f"{name}.gds"


def views_lef(name: str) -> Path:
    return BUILD / "views" / name / f"{name}.lef"


def committed_lef(name: str) -> Path:
    return cell_dir(name) / f"{name}.lef"


def build_lib_lef() -> Path:
    return BUILD / "lib" / f"{LIB_NAME}.lef"


def committed_lib_lef() -> Path:
    return LIB_DIR / f"{LIB_NAME}.lef"


def generate() -> dict[str, CellGeom]:
    geoms = {n: read_cell(gds_of(n), n) for n in CELLS}
    for n in CELLS:
        build_dir("views", n)
        views_lef(n).write_text(cell_lef(n, geoms[n]))
    build_dir("lib")
    build_lib_lef().write_text(library_lef(geoms))
    return geoms


# --- Reading back ------------------------------------------------------------
@dataclass
class Pin:
    direction: str = ""
    use: str = ""
    shape: str = ""
    rects: list[tuple[str, tuple[int, int, int, int]]] = field(default_factory=list)
    # (area in nm2, layer, oxide model in force) of each statement, in order
    gate_area: list[tuple[int, str, str]] = field(default_factory=list)
    diff_area: list[tuple[int, str]] = field(default_factory=list)
    model: str = ""


@dataclass
class Macro:
    name: str
    cls: str = ""
    origin: tuple = ()
    size: tuple = ()
    symmetry: str = ""
    site: str = ""
    pins: dict[str, Pin] = field(default_factory=dict)
    obs: list[tuple[str, tuple[int, int, int, int]]] = field(default_factory=list)
    offgrid: list[str] = field(default_factory=list)


def _num(tok: str, m: Macro | None = None) -> int:
    """A LEF number in dbu; it must sit on the 1 nm database grid, and one off
    the kit's manufacturing grid is noted on the macro."""
    try:
        v = float(tok)
    except ValueError:
        raise LefError(f"not a number: {tok!r}") from None
    d = v / DBU_UM
    if abs(d - round(d)) > 1e-6:
        raise LefError(f"{tok} is off the {DBU_UM} um database grid")
    d = int(round(d))
    if m is not None and d % kit_grid_dbu():
        m.offgrid.append(tok)
    return d


class _Reader:
    """Statements of a LEF (comments dropped), one at a time."""

    def __init__(self, text: str):
        self.stmts = [(ln, s) for ln, line in enumerate(text.splitlines(), 1)
                      if (s := line.split("#", 1)[0].strip())]
        self.i = 0

    def next(self) -> str:
        if self.i >= len(self.stmts):
            raise LefError("file ends inside a block (cut short?)")
        self.ln, line = self.stmts[self.i]
        self.i += 1
        return line

    def more(self) -> bool:
        return self.i < len(self.stmts)

    def bad(self, line: str) -> LefError:
        return LefError(f"line {self.ln}: unexpected {line!r}")

    def words(self, line: str, n: int | None = None) -> list[str]:
        """The words of a ';'-ended statement (n of them, if given)."""
        w = line[:-1].split() if line.endswith(";") else []
        if not w or (n is not None and len(w) != n):
            raise self.bad(line)
        return w


def parse_lef(text: str) -> tuple[dict, dict[str, Macro]]:
    """(sites, macros) of a LEF in the subset this module writes; raises LefError
    on anything else (so a garbled or cut file fails)."""
    rd = _Reader(text)
    sites, macros, ended = {}, {}, False
    while rd.more():
        line = rd.next()
        w = line.split()
        if ended:
            raise LefError(f"line {rd.ln}: text after END LIBRARY")
        if w[0] in ("VERSION", "BUSBITCHARS", "DIVIDERCHAR"):
            rd.words(line, 2)
        elif line == "END LIBRARY":
            ended = True
        elif w[0] == "SITE" and len(w) == 2:
            sites[w[1]] = _parse_site(rd, w[1])
        elif w[0] == "MACRO" and len(w) == 2:
            if w[1] in macros:
                raise LefError(f"line {rd.ln}: MACRO {w[1]} twice")
            macros[w[1]] = _parse_macro(rd, Macro(w[1]))
        else:
            raise rd.bad(line)
    if not ended:
        raise LefError("no END LIBRARY (file cut short?)")
    return sites, macros


def _parse_site(rd: _Reader, name: str) -> dict:
    s = {}
    while (line := rd.next()) != f"END {name}":
        w = rd.words(line)
        if w[0] == "SIZE":
            w = rd.words(line, 4)
            if w[2] != "BY":
                raise rd.bad(line)
            s["size"] = (_num(w[1]), _num(w[3]))
        elif w[0] in ("CLASS", "SYMMETRY"):
            s[w[0].lower()] = " ".join(w[1:])
        else:
            raise rd.bad(line)
    return s


def _parse_macro(rd: _Reader, m: Macro) -> Macro:
    while (line := rd.next()) != f"END {m.name}":
        w = line.split()
        if w[0] == "PIN" and len(w) == 2:
            if w[1] in m.pins:
                raise LefError(f"line {rd.ln}: PIN {w[1]} twice")
            m.pins[w[1]] = _parse_pin(rd, w[1], m)
            continue
        if line == "OBS":
            _parse_shapes(rd, m.obs, m)
            continue
        w = rd.words(line)
        if w[0] == "CLASS":
            m.cls = " ".join(w[1:])
        elif w[0] == "ORIGIN":
            w = rd.words(line, 3)
            m.origin = (_num(w[1], m), _num(w[2], m))
        elif w[0] == "FOREIGN":
            if w[1:] not in ([m.name], [m.name, "0", "0"]):
                raise rd.bad(line)
        elif w[0] == "SIZE":
            w = rd.words(line, 4)
            if w[2] != "BY":
                raise rd.bad(line)
            m.size = (_num(w[1], m), _num(w[3], m))
        elif w[0] == "SYMMETRY":
            m.symmetry = " ".join(w[1:])
        elif w[0] == "SITE":
            m.site = rd.words(line, 2)[1]
        else:
            raise rd.bad(line)
    return m


def _parse_pin(rd: _Reader, name: str, m: Macro) -> Pin:
    p = Pin()
    while (line := rd.next()) != f"END {name}":
        if line == "PORT":
            _parse_shapes(rd, p.rects, m)
            continue
        w = rd.words(line)
        if w[0] == "DIRECTION":
            p.direction = " ".join(w[1:])
        elif w[0] == "USE":
            p.use = " ".join(w[1:])
        elif w[0] == "SHAPE":
            p.shape = " ".join(w[1:])
        elif w[0] == "ANTENNAMODEL" and len(w) == 2:
            p.model = w[1]
        elif w[0] in ("ANTENNAGATEAREA", "ANTENNADIFFAREA") and len(w) == 4 and w[2] == "LAYER":
            a = _area(w[1])
            if w[0] == "ANTENNAGATEAREA":
                p.gate_area.append((a, w[3], p.model))
            else:
                p.diff_area.append((a, w[3]))
        else:
            raise rd.bad(line)
    return p


def _area(tok: str) -> int:
    """A LEF area in um2 -> nm2; it must be a whole number of nm2 (the areas
    are exact at the 1 nm database unit) and not negative."""
    try:
        v = float(tok)
    except ValueError:
        raise LefError(f"not a number: {tok!r}") from None
    n = v * 1e6
    if v < 0 or abs(n - round(n)) > 1e-3:
        raise LefError(f"area {tok} is not a whole number of nm2")
    return int(round(n))


def _parse_shapes(rd: _Reader, out: list, m: Macro) -> None:
    """LAYER / RECT statements up to END."""
    layer = None
    while (line := rd.next()) != "END":
        w = rd.words(line)
        if w[0] == "LAYER" and len(w) == 2:
            layer = w[1]
        elif w[0] == "RECT" and len(w) == 5 and layer is not None:
            x0, y0, x1, y1 = (_num(v, m) for v in w[1:])
            if not (x0 < x1 and y0 < y1):
                raise rd.bad(line)
            out.append((layer, (x0, y0, x1, y1)))
        else:
            raise rd.bad(line)


# --- Checks ------------------------------------------------------------------
def _reg(rects):
    import klayout.db as kdb

    r = kdb.Region()
    for x0, y0, x1, y1 in rects:
        r.insert(kdb.Box(x0, y0, x1, y1))
    return r.merged()


def check_header(m: Macro, geom: CellGeom) -> list[str]:
    kind = cell_module(m.name).KIND
    _, _, w, h = geom.boundary
    p = []
    if m.size != (w, h):
        p.append(f"{m.name}: SIZE {m.size and tuple(um(v) for v in m.size)} is not the "
                 f"prBoundary {um(w)} BY {um(h)}")
    if m.origin != (0, 0):
        p.append(f"{m.name}: ORIGIN {m.origin} is not 0 0")
    if m.cls != CLASS_BY_KIND.get(kind):
        p.append(f"{m.name}: CLASS {m.cls!r}, expected {CLASS_BY_KIND.get(kind)!r}")
    if m.site != template().site_name:
        p.append(f"{m.name}: SITE {m.site!r}, expected {template().site_name}")
    if m.symmetry != "X Y":
        p.append(f"{m.name}: SYMMETRY {m.symmetry!r}, expected 'X Y'")
    if m.offgrid:
        p.append(f"{m.name}: off the kit's {um(kit_grid_dbu())} um grid: {m.offgrid[:5]}")
    return p


def check_names(m: Macro) -> list[str]:
    """Pin names equal the cell's PORTS; DIRECTION and USE follow them."""
    ports = dict(cell_module(m.name).PORTS)
    p = []
    if sorted(m.pins) != sorted(ports):
        missing, extra = sorted(set(ports) - set(m.pins)), sorted(set(m.pins) - set(ports))
        p.append(f"{m.name}: pins differ from PORTS: missing {missing}, extra {extra}")
    for n, pin in m.pins.items():
        if n in ports and (pin.direction, pin.use) != PIN_KIND[ports[n]]:
            p.append(f"{m.name}.{n}: DIRECTION {pin.direction} USE {pin.use}, expected "
                     f"{' USE '.join(PIN_KIND[ports[n]])}")
        if not pin.rects:
            p.append(f"{m.name}.{n}: no RECT")
    return p


def check_on_shapes(m: Macro, geom: CellGeom) -> list[str]:
    """Every pin RECT lies inside the layout's Metal1 of the same net (zero tolerance)."""
    import klayout.db as kdb

    p = []
    for n, pin in m.pins.items():
        net = geom.nets.get(n)
        for layer, r in pin.rects:
            if layer != "Metal1":
                p.append(f"{m.name}.{n}: RECT on {layer}, not Metal1")
                continue
            if net is None:
                p.append(f"{m.name}.{n}: no Metal1 shape carries the label {n}")
                continue
            if not (kdb.Region(kdb.Box(*r)) - net).is_empty():
                p.append(f"{m.name}.{n}: RECT {' '.join(um(v) for v in r)} leaves the "
                         f"layout's Metal1 of net {n}")
    return p


def check_antenna(m: Macro, geom: CellGeom) -> list[str]:
    """Each pin's antenna statements are exactly the ones `antenna_expected`
    gives from the layout (the rule the writer uses): the same areas (exact),
    layer and oxide model, and none on a pin that should carry none. A pin
    for which the layout gives no figures is a problem."""
    ports = dict(cell_module(m.name).PORTS)
    p = []
    for n, pin in m.pins.items():
        if n not in ports:
            continue
        try:
            want_gate, want_diff = antenna_expected(m.name, n, ports[n], geom)
        except LefError as exc:
            p.append(str(exc))
            continue
        for kind, got, want in (("ANTENNAGATEAREA", pin.gate_area, want_gate),
                                ("ANTENNADIFFAREA", pin.diff_area, want_diff)):
            if got != want:
                show = lambda xs: [" ".join([area_um2(x[0]), *x[1:]]) for x in xs]  # noqa: E731
                p.append(f"{m.name}.{n}: {kind} {show(got) or 'none'} is not the layout's "
                         f"{show(want) or 'none'}")
    return p


def via_fits(region, x: int, y: int) -> bool:
    """A Via1 centred on (x, y) with its Metal1 enclosure (V1.c on two sides,
    V1.c1 at the line ends on the other two, either way round) lies in region."""
    import klayout.db as kdb

    h = um2dbu(RULES["V1.a_size"]) // 2
    e, ee = um2dbu(RULES["V1.c_m1_enc"]), um2dbu(RULES["V1.c1_m1_endenc"])
    for ex, ey in ((e, ee), (ee, e)):
        env = kdb.Region(kdb.Box(x - h - ex, y - h - ey, x + h + ex, y + h + ey))
        if (env - region).is_empty():
            return True
    return False


def check_access(m: Macro, geom: CellGeom) -> list[str]:
    """Every signal pin holds a Via1 on a track crossing (Iltri specification, section 2)."""
    pts = template().pin_access_points(geom.boundary[2] * DBU_UM)
    p = []
    for n, pin in m.pins.items():
        if pin.use != "SIGNAL":
            continue
        reg = _reg([r for layer, r in pin.rects if layer == "Metal1"])
        if not any(via_fits(reg, um2dbu(x), um2dbu(y)) for x, y in pts):
            p.append(f"{m.name}.{n}: no Metal1/Metal2 track crossing where a Via1 fits")
    return p


def check_macro(m: Macro, geom: CellGeom) -> list[str]:
    return (check_header(m, geom) + check_names(m) + check_on_shapes(m, geom)
            + check_access(m, geom) + check_antenna(m, geom))


def check_cell_lef(text: str, name: str, geom: CellGeom) -> list[str]:
    """All problems of one cell's LEF text against its layout ([] = clean)."""
    try:
        _, macros = parse_lef(text)
    except LefError as exc:
        return [f"{name}: LEF does not parse: {exc}"]
    if list(macros) != [name]:
        return [f"{name}: LEF holds macros {list(macros)}, expected [{name}]"]
    return check_macro(macros[name], geom)


def check_library_lef(text: str, geoms: dict[str, CellGeom]) -> list[str]:
    try:
        sites, macros = parse_lef(text)
    except LefError as exc:
        return [f"library LEF does not parse: {exc}"]
    t = template()
    p = []
    want = {"class": "CORE", "symmetry": "Y", "size": (um2dbu(t.site_w), um2dbu(t.site_h))}
    if sites.get(t.site_name) != want:
        p.append(f"library LEF: SITE {t.site_name} is {sites.get(t.site_name)}, expected {want}")
    if list(macros) != list(CELLS):
        p.append(f"library LEF: macros {list(macros)}, expected {list(CELLS)}")
    for n, m in macros.items():
        if n in geoms:
            p += check_macro(m, geoms[n])
    return p


# --- OpenROAD ----------------------------------------------------------------
OPENROAD_TCL = """\
read_lef {tech}
read_lef {lib}
foreach lib [[ord::get_db] getLibs] {{
  foreach s [$lib getSites] {{ puts "ILTRI-SITE [$s getName] [$s getWidth] [$s getHeight]" }}
  foreach m [$lib getMasters] {{
    puts "ILTRI-MACRO [$m getName] [$m getWidth] [$m getHeight] [llength [$m getMTerms]]"
  }}
}}
puts ILTRI-DONE
"""


def openroad_read(lib_lef: Path, geoms: dict[str, CellGeom]) -> list[str]:
    """Problems when OpenROAD reads the kit's tech LEF and then lib_lef ([] = clean)."""
    exe = shutil.which("openroad")
    if not exe:
        return ["openroad not found"]
    try:
        tech = tech_lef()
    except (OSError, LefError) as exc:
        return [str(exc)]
    with tempfile.TemporaryDirectory(prefix="iltri-lef-") as d:
        tcl = Path(d) / "read.tcl"
        tcl.write_text(OPENROAD_TCL.format(tech=tech, lib=Path(lib_lef).resolve()))
        try:
            r = subprocess.run([exe, "-no_init", "-no_splash", "-exit", str(tcl)], cwd=d,
                               env=kit_env(), capture_output=True, text=True, timeout=300)
        except subprocess.TimeoutExpired:
            return ["openroad did not finish reading the LEF"]
    out = r.stdout + r.stderr
    p = []
    if r.returncode != 0:
        p.append(f"openroad exited {r.returncode}")
    if "ILTRI-DONE" not in out:
        p.append("openroad did not reach the end of the read script")
    for line in out.splitlines():
        if re.search(r"\[(ERROR|WARNING)", line):
            p.append(f"openroad: {line.strip()}")
    got = {}
    for line in out.splitlines():
        if line.startswith("ILTRI-MACRO "):
            _, n, w, h, k = line.split()
            got[n] = (int(w), int(h), int(k))
    for n, g in geoms.items():
        _, _, w, h = g.boundary
        want = (w, h, len(cell_module(n).PORTS))
        if got.get(n) != want:
            p.append(f"openroad: MACRO {n} read as {got.get(n)}, expected {want}")
    t = template()
    if f"ILTRI-SITE {t.site_name} {um2dbu(t.site_w)} {um2dbu(t.site_h)}" not in out:
        p.append(f"openroad: SITE {t.site_name} not read as {t.site_w} x {t.site_h}")
    return p


# --- CLI -----------------------------------------------------------------------
def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(description="Generate and check the LEF view")
    ap.add_argument("--commit", action="store_true",
                    help="after a clean check, copy the LEF files to cells/ and lib/")
    args = ap.parse_args(argv)
    try:
        geoms = generate()
    except (LefError, OSError) as exc:
        msg = f"LEF: FAIL: {exc}"
        print(msg)
        (build_dir("reports") / "lef.txt").write_text(msg + "\n")
        return 1
    problems = []
    for n in CELLS:
        problems += check_cell_lef(views_lef(n).read_text(), n, geoms[n])
    problems += check_library_lef(build_lib_lef().read_text(), geoms)
    problems += openroad_read(build_lib_lef(), geoms)
    lines = [f"  {p}" for p in problems]
    lines.append(f"LEF: {'PASS' if not problems else 'FAIL'} ({len(CELLS)} cells, "
                 f"{len(problems)} problems)")
    print("\n".join(lines))
    (build_dir("reports") / "lef.txt").write_text("\n".join(lines) + "\n")
    if problems:
        return 1
    if args.commit:
        for n in CELLS:
            shutil.copyfile(views_lef(n), committed_lef(n))
        LIB_DIR.mkdir(exist_ok=True)
        shutil.copyfile(build_lib_lef(), committed_lib_lef())
        print("LEF: copied to cells/<cell>/<cell>.lef and lib/iltri.lef")
    return 0


if __name__ == "__main__":
    sys.exit(main())
