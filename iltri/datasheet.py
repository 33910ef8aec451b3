"""One-page datasheets of the library's cells (Iltri specification, section 3.6).

    python3 -m iltri.datasheet [--commit] [--cells NAME ...]

For every cell of `iltri.cells.CELLS`: function (the cell's description and a
state table drawn from its functional vectors; for a state-holding cell the
Liberty's statetable and each output's function or state_function), pins (direction from the
cell's port list and the LEF, capacitance from the Liberty), area (Liberty,
prBoundary, LEF SIZE, which must agree), transistor count (committed CDL), the
layout picture, delay, output transition, internal energy and leakage at each
corner, read from the committed Liberty files by bilinear interpolation at one
stated point, and the run that made them (the command, SHA-256 of every file the
figures come from, the Liberty header's provenance).

Writes build/datasheets/<cell>.md with <cell>.png beside it; --commit also
writes docs/datasheets/<cell>.md (the picture is not committed: the Markdown
names its build path and the command that makes it). A table the sheet needs
that is missing from a Liberty file, an arc present at one corner only, or
figures that disagree (area) stop the generation with an error: a sheet is
never written with a blank where a figure belongs.
"""
from __future__ import annotations

import argparse
import hashlib
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

from . import fresh, lef, liberty
from .cells import CELLS, cell_dir, cell_module
from .schematic import committed_cdl, parse_cdl
from .spec import BUILD, LIB_DIR, ROOT, build_dir, spec
from .tech import DBU_UM


class DatasheetError(RuntimeError):
    pass


COMMAND = "python3 -m iltri.datasheet --commit"
DOCS = ROOT / "docs" / "datasheets"
EDGES = ("rise", "fall")
NONE = "-"   # written where the Liberty has no such figure (checked: never a blank)

# Unit and printed decimals of each kind of figure: (unit, factor from the
# Liberty unit, decimals). The check allows half a unit of the last decimal.
FORMATS = {
    "delay": ("ps", 1e3, 2),        # Liberty ns
    "transition": ("ps", 1e3, 2),   # Liberty ns
    "energy": ("fJ", 1e3, 3),       # Liberty pJ
    "leakage": ("pW", 1.0, 2),      # Liberty pW
    "cap": ("fF", 1e3, 3),          # Liberty pF
    "area": ("um2", 1.0, 4),        # Liberty um2
}


def corners() -> list[str]:
    """The corners of this release (those without `release: later`)."""
    return [c for c, v in spec()["corners"].items() if v.get("release") != "later"]


def point(cell: str | None = None) -> tuple[float, float]:
    """Where a cell's tables are read: the second index point of each axis
    of its own 7x7 tables (0.0966 ns input transition; 0.0234 pF times the
    cell's drive, as its load points are scaled, Iltri specification,
    section 5). Without a cell, the x1 point."""
    s = spec()["liberty"]
    loads = liberty.load_index(cell) if cell else s["index_2_output_load_pf"]
    return float(s["index_1_input_transition_ns"][1]), float(loads[1])


_LIBS: dict = {}


def _committed(corner: str) -> liberty.Group:
    """The committed library of a corner (parsed once per file version)."""
    p = lib_path(corner)
    key = (str(p), p.stat().st_mtime_ns if p.is_file() else None)
    if key not in _LIBS:
        _LIBS[key] = liberty.read(p)
    return _LIBS[key]


def pin_load(name: str, pin: str, corner: str) -> float:
    """Where an output pin's tables are read: a dynamic node read by a
    completion detector (`liberty.detector_pins`) at its stated detector load
    of the corner (the input capacitance of the library's detector on it in
    the committed library of the corner: its max_capacitance, the load its
    tables end at and the cell's other tables assume); any other output at
    `point(name)`'s load."""
    if pin in liberty.detector_pins(name):
        return liberty.detector_load(corner, pin, _committed(corner))
    return point(name)[1]


def lib_path(corner: str) -> Path:
    return LIB_DIR / f"{liberty.library_name(corner)}.lib"


def fmt(kind: str, value: float) -> str:
    _, k, d = FORMATS[kind]
    return f"{value * k:.{d}f}"


def sha(path: Path) -> str:
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"file missing: {path}")
    return hashlib.sha256(path.read_bytes()).hexdigest()[:16]


# --- Figures from the Liberty ---------------------------------------------------

@dataclass
class Arc:
    pin: str
    related: str
    when: str
    edge: str
    delay: dict = field(default_factory=dict)        # corner -> ns
    transition: dict = field(default_factory=dict)   # corner -> ns

    @property
    def key(self):
        return (self.pin, self.related, self.when, self.edge)


@dataclass
class Energy:
    pin: str
    related: str
    when: str
    edge: str
    value: dict = field(default_factory=dict)        # corner -> pJ

    @property
    def key(self):
        return (self.pin, self.related, self.when, self.edge)


def _one_table(g: liberty.Group, kind: str, where: str):
    found = g.find(kind)
    if len(found) > 1:
        raise DatasheetError(f"{where}: {kind} twice")
    return liberty.table(found[0]) if found else None


def timing_arcs(cg: liberty.Group, x1: float, x2: float, x2_of: dict | None = None) -> dict:
    """{(pin, related, when, edge): (delay ns, transition ns)} of a cell group;
    every timing group needs a delay table and its transition table. A pin
    in `x2_of` is read at its own load."""
    out = {}
    for pin in cg.find("pin"):
        x2p = (x2_of or {}).get(pin.args[0], x2)
        for t in pin.find("timing"):
            where = f"{cg.args[0]}/{pin.args[0]} timing related {t.attrs.get('related_pin')!r}"
            if "related_pin" not in t.attrs:
                raise DatasheetError(f"{where}: no related_pin")
            found = 0
            for edge in EDGES:
                d = _one_table(t, f"cell_{edge}", where)
                tr = _one_table(t, f"{edge}_transition", where)
                if (d is None) != (tr is None):
                    raise DatasheetError(f"{where} when {t.attrs.get('when', '')!r}: "
                                         f"cell_{edge} without {edge}_transition or the reverse")
                if d is None:
                    continue
                found += 1
                key = (pin.args[0], t.attrs["related_pin"], t.attrs.get("when", ""), edge)
                if key in out:
                    raise DatasheetError(f"{where}: arc {key} twice")
                out[key] = (d.lookup(x1, x2p), tr.lookup(x1, x2p))
            if not found:
                raise DatasheetError(f"{where} when {t.attrs.get('when', '')!r}: no delay table")
    return out


def energy_arcs(cg: liberty.Group, x1: float, x2: float, x2_of: dict | None = None) -> dict:
    """{(pin, related, when, edge): energy pJ} of the cell's internal_power
    groups; a pin in `x2_of` is read at its own load."""
    out = {}
    for pin in cg.find("pin"):
        x2p = (x2_of or {}).get(pin.args[0], x2)
        for p in pin.find("internal_power"):
            where = f"{cg.args[0]}/{pin.args[0]} internal_power related {p.attrs.get('related_pin')!r}"
            if "related_pin" not in p.attrs:
                raise DatasheetError(f"{where}: no related_pin")
            found = 0
            for edge in EDGES:
                tb = _one_table(p, f"{edge}_power", where)
                if tb is None:
                    continue
                found += 1
                key = (pin.args[0], p.attrs["related_pin"], p.attrs.get("when", ""), edge)
                if key in out:
                    raise DatasheetError(f"{where}: energy {key} twice")
                out[key] = tb.lookup(x1, x2p)
            if not found:
                raise DatasheetError(f"{where} when {p.attrs.get('when', '')!r}: no energy table")
    return out


def _attr(g: liberty.Group, name: str, where: str) -> float:
    if name not in g.attrs:
        raise DatasheetError(f"{where}: no {name}")
    try:
        return liberty.number(g.attrs[name])
    except liberty.LibertyError:
        raise DatasheetError(f"{where}: {name} {g.attrs[name]!r} is not a finite number") from None


@dataclass
class Figures:
    area: dict                       # corner -> um2
    caps: dict                       # pin -> {corner: pF}
    leakage: dict                    # when -> {corner: pW}
    leakage_mean: dict               # corner -> pW (cell_leakage_power)
    arcs: list                       # [Arc]
    energies: list                   # [Energy]


def figures(name: str, libs: dict) -> Figures:
    """Every figure of a cell's sheet, from {corner: parsed library}; raises
    DatasheetError where a figure the cell must have is missing."""
    mod = cell_module(name)
    x1, x2 = point(name)
    ports = dict(mod.PORTS)
    area, caps, leak, mean = {}, {}, {}, {}
    arcs: dict = {}
    energies: dict = {}
    keysets = {}
    for c, lib in libs.items():
        try:
            cg = liberty.cell(lib, name)
        except liberty.LibertyError as e:
            raise DatasheetError(f"{c}: {e}") from None
        where = f"{c} {name}"
        area[c] = _attr(cg, "area", where)
        mean[c] = _attr(cg, "cell_leakage_power", where)
        lib_pins = {p.args[0]: p for p in cg.find("pin") if p.attrs.get("direction") != "internal"}
        held = liberty.internal_pins(cg)
        if held != list(getattr(mod, "INTERNAL_NODES", []) or []):
            raise DatasheetError(f"{where}: internal pins {held}, the cell's internal nodes "
                                 f"{getattr(mod, 'INTERNAL_NODES', [])}")
        signal = [p for p, d in mod.PORTS if d in ("input", "output")]
        if sorted(lib_pins) != sorted(signal):
            raise DatasheetError(f"{where}: Liberty pins {sorted(lib_pins)}, cell ports {sorted(signal)}")
        for p, g in lib_pins.items():
            if g.attrs.get("direction") != ports[p]:
                raise DatasheetError(f"{where}/{p}: direction {g.attrs.get('direction')!r}, "
                                     f"cell port list says {ports[p]}")
            if ports[p] == "input":
                caps.setdefault(p, {})[c] = _attr(g, "capacitance", f"{where}/{p}")
        for g in cg.find("leakage_power"):
            w = g.attrs.get("when", "")
            if c in leak.get(w, {}):
                raise DatasheetError(f"{where}: leakage state {w!r} twice")
            leak.setdefault(w, {})[c] = _attr(g, "value", f"{where} leakage {w!r}")
        x2_of = {p: pin_load(name, p, c) for p in liberty.detector_pins(name)}
        t = timing_arcs(cg, x1, x2, x2_of)
        e = energy_arcs(cg, x1, x2, x2_of)
        for k, (d, tr) in t.items():
            a = arcs.setdefault(k, Arc(*k))
            a.delay[c], a.transition[c] = d, tr
        for k, v in e.items():
            energies.setdefault(k, Energy(*k)).value[c] = v
        if mod.KIND == "logic":
            outs = [p for p, d in mod.PORTS if d == "output"]
            for p in outs:
                if not any(k[0] == p for k in t):
                    raise DatasheetError(f"{where}: output {p} has no timing arc")
            tpairs = {(k[1], k[2]) for k in t}
            epairs = {(k[1], k[2]) for k in e}
            if tpairs - epairs:
                raise DatasheetError(f"{where}: timing arcs without internal energy: "
                                     f"{sorted(tpairs - epairs)}")
            if epairs - tpairs:
                raise DatasheetError(f"{where}: internal energy without a timing arc: "
                                     f"{sorted(epairs - tpairs)}")
        keysets[c] = (set(t), set(e), {g.attrs.get("when", "") for g in cg.find("leakage_power")})
    first = next(iter(keysets.values()))
    for c, ks in keysets.items():
        for what, a, b in zip(("timing arcs", "energy arcs", "leakage states"), ks, first):
            if a != b:
                raise DatasheetError(f"{name}: {what} differ between corners "
                                     f"({sorted(a ^ b)})")
    if len({round(v, 6) for v in area.values()}) != 1:
        raise DatasheetError(f"{name}: area differs between corners {area}")
    return Figures(area, caps, leak, mean, sorted(arcs.values(), key=_order(mod)),
                   sorted(energies.values(), key=_order(mod)))


def _order(mod):
    rank = {p: i for i, (p, _) in enumerate(mod.PORTS)}
    return lambda a: (rank[a.pin], rank[a.related], a.when, EDGES.index(a.edge))


def slowest_arc(arcs: list, corner: str) -> Arc:
    """The arc with the largest delay at a corner (the first of equal ones)."""
    if not arcs:
        raise DatasheetError("no arcs to take the slowest of")
    best = arcs[0]
    for a in arcs[1:]:
        if a.delay[corner] > best.delay[corner]:
            best = a
    return best


# --- Layout facts: prBoundary, LEF, CDL --------------------------------------------

def layout_facts(name: str) -> dict:
    """prBoundary (from the built GDS), LEF SIZE and pin directions (committed
    LEF), transistor count by device (committed CDL)."""
    gds = lef.gds_of(name)
    if not gds.is_file():
        _run_layout()
    geom = lef.read_cell(gds, name)
    x0, y0, x1, y1 = geom.boundary
    _, macros = lef.parse_lef(lef.committed_lef(name).read_text())
    if name not in macros:
        raise DatasheetError(f"committed LEF has no MACRO {name}")
    m = macros[name]
    bnd = ((x1 - x0), (y1 - y0))
    if tuple(m.size) != bnd:
        raise DatasheetError(f"{name}: LEF SIZE {m.size} differs from the prBoundary {bnd} (dbu)")
    cdl = parse_cdl(committed_cdl(name).read_text(), str(committed_cdl(name)))
    if name not in cdl:
        raise DatasheetError(f"committed CDL has no .SUBCKT {name}")
    devices: dict = {}
    for ln, line in cdl[name]["lines"]:
        tok = line.split()
        if tok[0][0].upper() != "M" or len(tok) < 6:
            raise DatasheetError(f"{name} CDL line {ln}: not a MOS device line: {line!r}")
        devices[tok[5]] = devices.get(tok[5], 0) + 1
    return {"boundary_um": (bnd[0] * DBU_UM, bnd[1] * DBU_UM),
            "lef_pins": {p: (v.direction, v.use) for p, v in m.pins.items()},
            "devices": devices}


def _run_layout() -> None:
    r = subprocess.run([sys.executable, "-m", "iltri.layout", "--png"], cwd=ROOT,
                       capture_output=True, text=True)
    if r.returncode:
        raise DatasheetError("python3 -m iltri.layout --png failed:\n" + r.stderr[-2000:])


def picture(name: str, out: Path) -> Path:
    """The layout picture beside the sheet: the layout step's PNG for logic
    cells (run that step if it is absent), a rendering of the built GDS with
    the same function for the others."""
    src = BUILD / "gds" / f"{name}.png"
    dest = out / f"{name}.png"
    if cell_module(name).KIND == "logic":
        if not src.is_file():
            _run_layout()
        if not src.is_file():
            raise DatasheetError(f"layout picture missing after the layout step: {src}")
        shutil.copyfile(src, dest)
        return dest
    from .layout import render_png

    gds = lef.gds_of(name)
    if not gds.is_file():
        _run_layout()
    return render_png(gds, dest)


# --- The state table -------------------------------------------------------------

def state_table(mod) -> tuple[list[str], list[str], list[list[str]]]:
    """(inputs, outputs, rows) from the cell's functional vectors: one row per
    input combination in order of first use. A combination is a hold (every
    output `hold`) when its steps give different outputs and each step keeps
    every output of the step before; otherwise each output must be the same
    in all its steps and is shown."""
    if not mod.VECTORS:
        return [], [], []
    ins = [p for p, d in mod.PORTS if d == "input" and p in mod.VECTORS[0]["in"]]
    outs = [p for p, _ in mod.PORTS if p in mod.SAMPLE]
    seen: dict = {}
    for i, step in enumerate(mod.VECTORS):
        k = tuple(step["in"][p] for p in ins)
        prev = mod.VECTORS[i - 1]["out"] if i else None
        seen.setdefault(k, []).append((step["out"], prev))
    rows = []
    for k, occ in seen.items():
        row = [str(v) for v in k]
        held = (all(prev is not None and all(out[o] == prev[o] for o in outs) for out, prev in occ)
                and any(len({out[o] for out, _ in occ}) > 1 for o in outs))
        for o in outs:
            vals = {out[o] for out, _ in occ}
            if held:
                row.append("hold")
            elif len(vals) == 1:
                row.append(str(vals.pop()))
            else:
                raise DatasheetError(f"{mod.NAME}: output {o} for inputs {k} is neither "
                                     "fixed nor a hold in the functional vectors")
        rows.append(row)
    return ins, outs, rows


def held_function(name: str, libs: dict) -> tuple | None:
    """A state-holding cell's function as its Liberty files give it: (state
    table, [(output, attribute, expression)]), the same at every corner;
    None for a cell without a statetable."""
    got = []
    for c, lib in libs.items():
        try:
            cg = liberty.cell(lib, name)
            if not cg.find("statetable"):
                got.append(None)
                continue
            st = liberty.statetable(cg)
        except liberty.LibertyError as e:
            raise DatasheetError(f"{c} {name}: {e}") from None
        outs = []
        for p in cg.find("pin"):
            for attr in ("state_function", "function"):
                if attr in p.attrs:
                    outs.append((p.args[0], attr, p.attrs[attr]))
        got.append((st, outs))
    if any(g != got[0] for g in got):
        raise DatasheetError(f"{name}: the statetable or the functions differ between corners")
    return got[0] if got else None


def held_table(st) -> tuple[list[str], list[list[str]]]:
    """The head and rows of a state table as the sheet shows it."""
    head = list(st.inputs) + list(st.nodes) + [f"{n} next" for n in st.nodes]
    return head, [list(a) + list(b) + list(c) for a, b, c in st.rows]


# --- The Markdown ------------------------------------------------------------------

def _row(cells) -> str:
    return "| " + " | ".join(str(c).replace("|", "\\|") for c in cells) + " |"


def md_table(head, rows) -> list[str]:
    return [_row(head), _row(["---"] * len(head))] + [_row(r) for r in rows]


def _val(kind, d: dict, c: str) -> str:
    return fmt(kind, d[c]) if c in d else NONE


def liberty_provenance(path: Path, lib: liberty.Group, name: str) -> list[str]:
    """What the Liberty file says of the run that made it: its header comment's
    regeneration command and this cell's netlist line, and its date if any."""
    text = path.read_text()
    head = text[: text.find("library (")] if "library (" in text else ""
    lines = [ln.strip(" */") for ln in head.splitlines()]
    out = [ln for ln in lines if ln.lower().startswith("regenerate with")]
    out += [ln for ln in lines if ln.startswith(f"Netlist: {name}:")]
    out.append(f"date: {lib.attrs['date']}" if "date" in lib.attrs
               else "generation date: not recorded in the Liberty file")
    return out


def sources(name: str) -> list[Path]:
    d = cell_dir(name)
    return ([d / f"{name}.py", d / f"{name}.stick", committed_cdl(name), lef.committed_lef(name)]
            + [lib_path(c) for c in corners()])


def text(name: str, libs: dict, picture_ref: str) -> str:
    """The sheet of one cell from {corner: (path, parsed library)}."""
    mod = cell_module(name)
    cs = list(libs)
    figs = figures(name, {c: g for c, (_, g) in libs.items()})
    facts = layout_facts(name)
    x1, x2 = point(name)
    w, h = facts["boundary_um"]
    area = figs.area[cs[0]]
    if abs(w * h - area) > 1e-6 * max(1.0, area):
        raise DatasheetError(f"{name}: Liberty area {area} differs from the prBoundary {w} x {h}")
    o = [f"# {name}", "",
         f"Iltri datasheet (Iltri specification, section 3.6), written by `{COMMAND}`; "
         "do not edit. Every figure is read from the committed Liberty files named under "
         "\"Run\".", "",
         "## Function", "", mod.DESCRIPTION + "."]
    held = held_function(name, {c: g for c, (_, g) in libs.items()})
    ins, outs, rows = ([], [], []) if held else state_table(mod)
    if held:
        st, funcs = held
        head, trows = held_table(st)
        o += ["", f"State table (the Liberty's statetable; inputs {', '.join(st.inputs)}, held "
              f"internal nodes {', '.join(st.nodes)}): L low, H high, `-` any, N no change; a "
              "next state is applied until the nodes settle. Checked on the extracted cell "
              "from every state it reaches by the independent re-simulation (Iltri "
              "specification, section 4.4).", ""]
        o += md_table(head, trows)
        o += [""] + [f"- Output {p} = {e} ({a})" for p, a, e in funcs]
    elif rows:
        o += ["", "State table, from the cell's functional vectors (Iltri specification, "
              "section 4.3); `hold`: the output keeps its previous value.", ""]
        o += md_table(ins + outs, rows)
    else:
        o += ["", f"No logic function ({mod.KIND} cell): no signal pins, no timing arcs."]
    devs = facts["devices"]
    count = sum(devs.values())
    o += ["", "## Layout", "",
          f"- Area (Liberty, {' and '.join(cs)}): {fmt('area', area)} um2",
          f"- prBoundary: {w:g} um x {h:g} um; LEF SIZE {w:g} BY {h:g}",
          f"- Transistors (committed CDL): {count}"
          + (" (" + ", ".join(f"{k} {v}" for k, v in sorted(devs.items())) + ")" if devs else ""),
          "", f"![layout of {name}]({picture_ref})", "",
          f"Picture: `build/datasheets/{name}.png` (a build product, not committed), made by "
          "`python3 -m iltri.datasheet` from the built GDS (`python3 -m iltri.layout --png`).",
          "", "## Pins", ""]
    lefp = facts["lef_pins"]
    prow = []
    for p, d in mod.PORTS:
        if p not in lefp:
            raise DatasheetError(f"{name}: port {p} not in the committed LEF")
        prow.append([p, d, " ".join(lefp[p]).lower()]
                    + [_val("cap", figs.caps.get(p, {}), c) for c in cs])
    o += md_table(["pin", "direction", "LEF direction, use"] + [f"capacitance {c} (fF)" for c in cs], prow)
    o += ["", f"## Timing at {x1:g} ns input transition and {x2:g} pF load", ""]
    if figs.arcs:
        o += [f"Bilinear interpolation in the Liberty tables at ({x1:g} ns, {x2:g} pF), "
              "index points of the cell's own 7x7 tables (section 5). Delay 50 % to 50 %, "
              "transition 20 % to 80 %; `when`: the state of the other pins"
              + (" and of the held internal nodes before the edge" if held else "") + ".", ""]
        dets = liberty.detector_pins(name)
        if dets:
            o[-1:] = ["", f"The dynamic nodes {' and '.join(dets)} are read at their stated "
                      "detector load instead, the load their tables end at (their "
                      "max_capacitance) and the other tables assume on them: "
                      + "; ".join(f"{c} " + ", ".join(f"{p} {pin_load(name, p, c):g} pF"
                                                      for p in dets) for c in cs)
                      + " (Iltri specification, section 3.5).", ""]
        o += md_table(["arc", "when", "output edge"] + [f"delay {c} (ps)" for c in cs]
                    + [f"transition {c} (ps)" for c in cs],
                    [[f"{a.related} -> {a.pin}", a.when or NONE, a.edge]
                     + [_val("delay", a.delay, c) for c in cs]
                     + [_val("transition", a.transition, c) for c in cs] for a in figs.arcs])
        o += [""]
        for c in cs:
            s = slowest_arc(figs.arcs, c)
            o.append(f"- Slowest arc, {c}: {fmt('delay', s.delay[c])} ps, "
                     f"{s.related} -> {s.pin} {s.edge} when {s.when or NONE}")
        o += ["", "## Internal energy", "",
              "Internal energy per transition (the Liberty's internal_power tables, pJ "
              "shown as fJ; its definition is in the Liberty header), at the same point; one "
              "entry per switching event, on the output that carries it.", ""]
        o += md_table(["arc", "when", "output edge"] + [f"energy {c} (fJ)" for c in cs],
                    [[f"{e.related} -> {e.pin}", e.when or NONE, e.edge]
                     + [_val("energy", e.value, c) for c in cs] for e in figs.energies])
    else:
        o += ["No timing arcs in the Liberty files (no signal pins)."]
    o += keeper_section(name, cs)
    o += ["", "## Leakage", ""]
    lrows = [[w_ or NONE] + [_val("leakage", v, c) for c in cs] for w_, v in figs.leakage.items()]
    lrows.append(["mean (cell_leakage_power)"] + [fmt("leakage", figs.leakage_mean[c]) for c in cs])
    o += md_table(["state (when)"] + [f"leakage {c} (pW)" for c in cs], lrows)
    o += ["", "## Run", "", f"- Command: `{COMMAND}`",
          f"- Figures read at {x1:g} ns and {x2:g} pF from: "
          + "; ".join(f"{c}: `{p.relative_to(ROOT)}` (library {g.args[0]})" for c, (p, g) in libs.items()),
          "- Made from these files (SHA-256, first 16 hex digits):", ""]
    o += md_table(["file", "sha256"], [[f"`{p.relative_to(ROOT)}`", sha(p)] for p in sources(name)])
    o += ["", "- What the Liberty files record of the run that made them:"]
    for c, (p, g) in libs.items():
        for line in liberty_provenance(p, g, name):
            o.append(f"  - {c}: {line}")
    return "\n".join(o) + "\n"


def keeper_section(name: str, cs: list[str]) -> list[str]:
    """The delay cost of a DR-SLG gate's full keeper, from the keeper step's
    report (build/reports/keeper.json, `python3 -m iltri.keeper`); nothing
    for other cells."""
    from . import keeper
    if not keeper.is_slg(name):
        return []
    try:
        data = keeper.report()["cells"][name]
    except (keeper.SimError, fresh.StaleOutput, OSError) as e:
        raise DatasheetError(f"{name}: keeper figures: {e}") from None
    o = ["", "## Full keeper: delay cost", "",
         "EV to the rising output on the cell's extracted netlist, as drawn and with the "
         "keeper's output-gated devices taken out (" + ", ".join(
             sorted({ln.split()[0] for c in cs for ln in data["corners"][c]["removed"]}))
         + f"), ideal sources, EV transition {data['slew_ns']:g} ns, {data['load_pf']:g} pF "
         "on each output, XT and XF each loaded by the stated load of the completion "
         "detector's input on it (liberty.detector_load); the slowest "
         "valid code (A B ... as bits). Made by `python3 -m iltri.keeper` "
         "(build/reports/keeper.json).", ""]
    rows = []
    for c in cs:
        f = data["corners"][c]
        rows.append([c, " / ".join(f"{f['detector_load_pf'][p] * 1e3:.3f}" for p in ("XT", "XF")),
                     f"{f['with'][1] * 1e3:.2f} (code {f['with'][0]})",
                     f"{f['without'][1] * 1e3:.2f} (code {f['without'][0]})",
                     f"{f['cost'] * 100:+.1f}"])
    o += md_table(["corner", "XT / XF load (fF)", "with the keeper (ps)", "without (ps)",
                   "delay cost (%)"], rows)
    return o


def load_libraries(paths: dict | None = None) -> dict:
    """{corner: (path, parsed library)} of the committed Liberty files (or `paths`)."""
    out = {}
    for c in corners():
        p = Path(paths[c]) if paths and c in paths else lib_path(c)
        try:
            out[c] = (p, liberty.read(p))
        except liberty.LibertyError as e:
            raise DatasheetError(f"{c}: {e}") from None
    return out


def committed_sheet(name: str) -> Path:
    return DOCS / f"{name}.md"


def committed_text(name: str, libs: dict) -> str:
    return text(name, libs, f"../../build/datasheets/{name}.png")


def generate(cells: list[str], commit: bool = False, paths: dict | None = None) -> list[Path]:
    libs = load_libraries(paths)
    out = build_dir("datasheets")
    written = []
    for n in cells:
        md = text(n, libs, f"{n}.png")
        picture(n, out)
        (out / f"{n}.md").write_text(md)
        written.append(out / f"{n}.md")
        if commit:
            DOCS.mkdir(parents=True, exist_ok=True)
            committed_sheet(n).write_text(committed_text(n, libs))
            written.append(committed_sheet(n))
    return written


# --- Checking a sheet against the Liberty -------------------------------------------

def _cells(line: str) -> list[str]:
    parts = re.split(r"(?<!\\)\|", line.strip())
    if len(parts) < 3 or parts[0].strip() or parts[-1].strip():
        raise DatasheetError(f"not a table row: {line!r}")
    return [p.strip().replace("\\|", "|") for p in parts[1:-1]]


def tables(md: str) -> dict:
    """{section heading: (header, rows)} of the first table under each `## `
    heading of a sheet."""
    out: dict = {}
    sec = None
    lines = md.splitlines()
    i = 0
    while i < len(lines):
        ln = lines[i]
        if ln.startswith("## "):
            sec = ln[3:].strip()
        elif ln.startswith("|") and sec is not None and sec not in out:
            head = _cells(ln)
            if i + 1 >= len(lines) or set("".join(_cells(lines[i + 1]))) != {"-"}:
                raise DatasheetError(f"table under {sec!r} has no separator line")
            rows = []
            i += 2
            while i < len(lines) and lines[i].startswith("|"):
                r = _cells(lines[i])
                if len(r) != len(head):
                    raise DatasheetError(f"{sec}: row of {len(r)} cells under {len(head)} heads")
                rows.append(r)
                i += 1
            out[sec] = (head, rows)
            continue
        i += 1
    return out


def _close(kind: str, shown: str, value: float) -> bool:
    _, k, d = FORMATS[kind]
    try:
        v = float(shown)
    except ValueError:
        return False
    if not re.fullmatch(rf"-?\d+\.\d{{{d}}}", shown):
        return False
    return abs(v - value * k) <= 0.5 * 10 ** -d + 1e-9 * abs(value * k)


def check(md: str, name: str, libs: dict) -> list[str]:
    """Differences between a sheet and the Liberty files {corner: (path, lib)}:
    each figure is looked up in the Liberty by the row's own labels (pin,
    related pin, when, edge), and the rows must cover every arc, energy and
    leakage state of the Liberty, no more."""
    errs: list[str] = []
    x1, x2 = point(name)
    cs = list(libs)
    try:
        tb = tables(md)
    except DatasheetError as e:
        return [str(e)]
    cgs = {}
    for c, (_, lib) in libs.items():
        try:
            cgs[c] = liberty.cell(lib, name)
        except liberty.LibertyError as e:
            return [f"{c}: {e}"]

    def need(sec, head):
        if sec not in tb:
            errs.append(f"section {sec!r} or its table missing")
            return []
        if tb[sec][0] != head:
            errs.append(f"{sec}: columns {tb[sec][0]}, expected {head}")
            return []
        return tb[sec][1]

    def compare(where, kind, shown, value):
        if value is None:
            if shown != NONE:
                errs.append(f"{where}: {shown} shown, the Liberty has no such figure")
        elif not _close(kind, shown, value):
            errs.append(f"{where}: {shown} shown, Liberty gives {fmt(kind, value)}")

    # a state-holding cell's function: the statetable and each output's expression
    try:
        held = held_function(name, {c: g for c, (_, g) in libs.items()})
    except DatasheetError as e:
        return [str(e)]
    if held:
        st, funcs = held
        head, trows = held_table(st)
        if "Function" not in tb or tb["Function"] != (head, trows):
            errs.append(f"Function: the state table differs from the Liberty's statetable {trows}")
        shown = re.findall(r"^- Output (\S+) = (.+) \((state_function|function)\)$", md, re.M)
        if sorted(shown) != sorted((p, e, a) for p, a, e in funcs):
            errs.append(f"Function: outputs shown {shown}, the Liberty's {funcs}")
    # area
    m = re.search(r"^- Area \(Liberty, ([^)]*)\): (\S+) um2$", md, re.M)
    if not m:
        errs.append("area line missing")
    else:
        for c in cs:
            compare(f"area {c}", "area", m.group(2), _attr(cgs[c], "area", f"{name} {c}"))
    # pins
    for r in need("Pins", ["pin", "direction", "LEF direction, use"]
                  + [f"capacitance {c} (fF)" for c in cs]):
        for c, shown in zip(cs, r[3:]):
            pins = {p.args[0]: p for p in cgs[c].find("pin")}
            v = pins[r[0]].attrs.get("capacitance") if r[0] in pins else None
            compare(f"pin {r[0]} capacitance {c}", "cap", shown, None if v is None else liberty.number(v))
    # timing
    timing_head = next((s for s in tb if s.startswith("Timing at ")), None)
    expect_t = f"Timing at {x1:g} ns input transition and {x2:g} pF load"
    if timing_head is not None and timing_head != expect_t:
        errs.append(f"timing section states {timing_head!r}, expected {expect_t!r}")
    seen_t, seen_e = set(), set()

    def group(c, kind, pin, related, when):
        try:
            pg = cgs[c].one("pin", pin)
        except liberty.LibertyError:
            return None
        gs = [g for g in pg.find(kind) if g.attrs.get("related_pin") == related
              and g.attrs.get("when", "") == when]
        return gs[0] if len(gs) == 1 else None

    def lookup(g, table, pin, c):
        if g is None:
            return None
        found = g.find(table)
        return (liberty.table(found[0]).lookup(x1, pin_load(name, pin, c))
                if len(found) == 1 else None)

    arc_re = re.compile(r"(\S+) -> (\S+)")
    if timing_head == expect_t and expect_t in tb:
        rows = need(expect_t, ["arc", "when", "output edge"] + [f"delay {c} (ps)" for c in cs]
                    + [f"transition {c} (ps)" for c in cs])
        for r in rows:
            am = arc_re.fullmatch(r[0])
            if not am or r[2] not in EDGES:
                errs.append(f"timing row not understood: {r}")
                continue
            related, pin, edge = am.group(1), am.group(2), r[2]
            when = "" if r[1] == NONE else r[1]
            seen_t.add((pin, related, when, edge))
            for i, c in enumerate(cs):
                g = group(c, "timing", pin, related, when)
                if g is None:
                    errs.append(f"{r[0]} when {r[1]}: no such timing group at {c}")
                    continue
                compare(f"{r[0]} {edge} when {r[1]} delay {c}", "delay", r[3 + i],
                        lookup(g, f"cell_{edge}", pin, c))
                compare(f"{r[0]} {edge} when {r[1]} transition {c}", "transition",
                        r[3 + len(cs) + i], lookup(g, f"{edge}_transition", pin, c))
        for r in need("Internal energy", ["arc", "when", "output edge"]
                      + [f"energy {c} (fJ)" for c in cs]):
            am = arc_re.fullmatch(r[0])
            if not am or r[2] not in EDGES:
                errs.append(f"energy row not understood: {r}")
                continue
            related, pin, edge = am.group(1), am.group(2), r[2]
            when = "" if r[1] == NONE else r[1]
            seen_e.add((pin, related, when, edge))
            for i, c in enumerate(cs):
                compare(f"{r[0]} {edge} when {r[1]} energy {c}", "energy", r[3 + i],
                        lookup(group(c, "internal_power", pin, related, when), f"{edge}_power",
                               pin, c))
        # the slowest arc of each corner
        for c in cs:
            m = re.search(rf"^- Slowest arc, {c}: (\S+) ps, (\S+) -> (\S+) (rise|fall) when (\S+)$",
                          md, re.M)
            if not m:
                errs.append(f"slowest arc line for {c} missing")
                continue
            when = "" if m.group(5) == NONE else m.group(5)
            val = lookup(group(c, "timing", m.group(3), m.group(2), when), f"cell_{m.group(4)}",
                         m.group(3), c)
            compare(f"slowest arc {c}", "delay", m.group(1), val)
            allv = [lookup(group(c, "timing", *k[:3]), f"cell_{k[3]}", k[0], c) for k in seen_t]
            if val is not None and allv and any(v is not None and v > val for v in allv):
                errs.append(f"slowest arc {c}: {m.group(2)} -> {m.group(3)} is not the slowest")
    # coverage against the Liberty, at every corner
    for c in cs:
        have_t, have_e = set(), set()
        for pin in cgs[c].find("pin"):
            for g in pin.find("timing"):
                for e in EDGES:
                    if g.find(f"cell_{e}"):
                        have_t.add((pin.args[0], g.attrs.get("related_pin"), g.attrs.get("when", ""), e))
            for g in pin.find("internal_power"):
                for e in EDGES:
                    if g.find(f"{e}_power"):
                        have_e.add((pin.args[0], g.attrs.get("related_pin"), g.attrs.get("when", ""), e))
        if have_t != seen_t:
            errs.append(f"{c}: timing rows differ from the Liberty's arcs: {sorted(have_t ^ seen_t)}")
        if have_e != seen_e:
            errs.append(f"{c}: energy rows differ from the Liberty's: {sorted(have_e ^ seen_e)}")
    # leakage
    rows = need("Leakage", ["state (when)"] + [f"leakage {c} (pW)" for c in cs])
    seen_l = set()
    for r in rows:
        for i, c in enumerate(cs):
            if r[0] == "mean (cell_leakage_power)":
                v = cgs[c].attrs.get("cell_leakage_power")
                compare(f"leakage mean {c}", "leakage", r[1 + i], None if v is None else liberty.number(v))
                continue
            when = "" if r[0] == NONE else r[0]
            gs = [g for g in cgs[c].find("leakage_power") if g.attrs.get("when", "") == when]
            compare(f"leakage {r[0]} {c}", "leakage", r[1 + i],
                    liberty.number(gs[0].attrs["value"]) if len(gs) == 1 else None)
        seen_l.add(r[0])
    if rows and "mean (cell_leakage_power)" not in seen_l:
        errs.append("leakage mean row missing")
    for c in cs:
        have = {g.attrs.get("when", "") or NONE for g in cgs[c].find("leakage_power")}
        if rows and have != seen_l - {"mean (cell_leakage_power)"}:
            errs.append(f"{c}: leakage rows differ from the Liberty's states")
    return errs


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python3 -m iltri.datasheet", description=__doc__.split("\n\n")[0])
    ap.add_argument("--commit", action="store_true", help="also write docs/datasheets/<cell>.md")
    ap.add_argument("--cells", nargs="+", default=CELLS)
    a = ap.parse_args(argv)
    try:
        for p in generate(a.cells, a.commit):
            print(p)
    except (DatasheetError, liberty.LibertyError, lef.LefError, FileNotFoundError) as e:
        print(f"datasheet: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
