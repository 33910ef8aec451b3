"""Figures reported against the kit (Iltri specification, section 8).

    python3 -m iltri.kitcmp [--commit]

For each built Iltri cell with a counterpart in the kit's standard-cell
library (the mapping below, as data): area, delay of each arc and output edge,
and internal energy of each arc and output edge, at the same index point and
corner, as ratios Iltri/kit. Both sides are read from Liberty files by the
project's reader (`iltri.liberty`) with bilinear interpolation in each file's
own tables, so that tables with different index points compare at the same
point. Writes build/reports/kitcmp.txt; --commit also writes
docs/kit-ratios.md. Each figure names the run that made it (the two Liberty
files, by SHA-256, and the kit file's own date and revision). A table that one
side has and the other lacks stops the report with an error.
"""
from __future__ import annotations

import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from . import liberty
from .cells import CELLS
from .datasheet import EDGES, NONE, corners, fmt, lib_path, md_table, point, sha, tables
from .spec import ROOT, build_dir, pdk_root


class KitCmpError(RuntimeError):
    pass


# Iltri cell -> (kit cell, {Iltri pin: kit pin}): the counterparts of section 8.
MAPPING = {
    "iltri_inv_x1": ("sg13g2_inv_1", {"A": "A", "Y": "Y"}),
    "iltri_inv_x2": ("sg13g2_inv_2", {"A": "A", "Y": "Y"}),
    "iltri_inv_x4": ("sg13g2_inv_4", {"A": "A", "Y": "Y"}),
    "iltri_buf_x2": ("sg13g2_buf_2", {"A": "A", "X": "X"}),
    "iltri_buf_x4": ("sg13g2_buf_4", {"A": "A", "X": "X"}),
    # the completion detector is a NAND2: XT at the top of its stack, as A of the kit's
    "iltri_cd_x1": ("sg13g2_nand2_1", {"XT": "A", "XF": "B", "S": "Y"}),
}
COMMAND = "python3 -m iltri.kitcmp --commit"
DOC = ROOT / "docs" / "kit-ratios.md"
RATIO_DECIMALS = 4


def kit_lib_path(corner: str) -> Path:
    """The kit's Liberty file of a corner (liberty.kit_lib_path)."""
    return liberty.kit_lib_path(corner)


@dataclass
class Row:
    quantity: str      # area | delay | energy
    arc: str           # "A -> Y" (Iltri pin names), "-" for area
    when: str          # the Iltri side's when, "-" if none
    edge: str          # output edge, "-" for area
    a: float           # Iltri side (Liberty units: um2, ns, pJ)
    b: float           # kit side

    @property
    def ratio(self) -> float:
        if self.b == 0:
            raise KitCmpError(f"{self.quantity} {self.arc} {self.edge}: kit figure is zero")
        return self.a / self.b


def _groups(cg: liberty.Group, kind: str) -> list:
    """[(pin, related, when, group)] of a cell's timing or internal_power groups."""
    out = []
    for p in cg.find("pin"):
        for g in p.find(kind):
            if "related_pin" not in g.attrs:
                raise KitCmpError(f"{cg.args[0]}/{p.args[0]}: {kind} without related_pin")
            out.append((p.args[0], g.attrs["related_pin"], g.attrs.get("when", ""), g))
    return out


def _partner(b_groups: list, pin: str, related: str, when: str, where: str):
    """The kit group of the same (mapped) pin and related pin: the only one,
    or the one with the same `when`."""
    cand = [g for p, r, w, g in b_groups if p == pin and r == related]
    if len(cand) > 1:
        cand = [g for p, r, w, g in b_groups if p == pin and r == related and w == when]
    if len(cand) != 1:
        raise KitCmpError(f"{where}: {len(cand)} matching groups in the kit cell")
    return cand[0]


def _lookup(g: liberty.Group, table: str, x1: float, x2: float, where: str,
            grid: bool = True) -> float:
    """A table's value at (x1, x2); with `grid`, (x1, x2) must be one of its
    index points (figures compare point by point, with no interpolation)."""
    found = g.find(table)
    if len(found) != 1:
        raise KitCmpError(f"{where}: {len(found)} {table} tables")
    t = liberty.table(found[0])
    if grid and not (any(abs(x1 - v) <= 1e-9 * max(1.0, v) for v in t.index_1)
                     and any(abs(x2 - v) <= 1e-9 * max(1.0, v) for v in t.index_2)):
        raise KitCmpError(f"{where}: ({x1:g} ns, {x2:g} pF) is not a grid point of its {table} table")
    return t.lookup(x1, x2)


def compare(a_lib: liberty.Group, a_cell: str, b_lib: liberty.Group, b_cell: str,
            pins: dict, x1: float, x2: float, grid: bool = True) -> list[Row]:
    """Rows of a_cell (in a_lib) against b_cell (in b_lib) at (x1 ns, x2 pF):
    area, then for every delay and energy table of a_cell the same table of
    b_cell (pins renamed by `pins`); ratio = a / b. With `grid` (the report),
    (x1, x2) must be an index point of both tables."""
    try:
        ag, bg = liberty.cell(a_lib, a_cell), liberty.cell(b_lib, b_cell)
    except liberty.LibertyError as e:
        raise KitCmpError(str(e)) from None
    rows = []
    for g in (ag, bg):
        if "area" not in g.attrs:
            raise KitCmpError(f"{g.args[0]}: no area")
    try:
        areas = liberty.number(ag.attrs["area"]), liberty.number(bg.attrs["area"])
    except liberty.LibertyError as e:
        raise KitCmpError(f"{a_cell}/{b_cell} area: {e}") from None
    rows.append(Row("area", NONE, NONE, NONE, *areas))
    for kind, quantity, table in (("timing", "delay", "cell_{}"), ("internal_power", "energy", "{}_power")):
        b_groups = _groups(bg, kind)
        a_groups = _groups(ag, kind)
        if kind == "timing" and not a_groups:
            raise KitCmpError(f"{a_cell}: no timing groups")
        for p, r, w, g in a_groups:
            if p not in pins or r not in pins:
                raise KitCmpError(f"{a_cell}: pin {p} or {r} has no kit counterpart in the mapping")
            where = f"{a_cell} {r} -> {p} {kind} against {b_cell}"
            partner = _partner(b_groups, pins[p], pins[r], w, where)
            edges = [e for e in EDGES if g.find(table.format(e))]
            if not edges:
                raise KitCmpError(f"{where}: no {table.format('*')} table")
            for e in edges:
                rows.append(Row(quantity, f"{r} -> {p}", w or NONE, e,
                                _lookup(g, table.format(e), x1, x2, where, grid),
                                _lookup(partner, table.format(e), x1, x2, where + " (kit)", grid)))
    return rows


# --- The report -----------------------------------------------------------------

# quantity -> unit as shown (the quantity names the figure's format in datasheet.FORMATS)
UNITS = {"area": "um2", "delay": "ps", "energy": "fJ"}


def run_tag(iltri_path: Path, kit_path: Path) -> str:
    return f"iltri {sha(iltri_path)[:8]} / kit {sha(kit_path)[:8]}"


def built_pairs(cells: list[str], mapping: dict) -> list[str]:
    return [c for c in cells if c in mapping]


def report(cells: list[str], mapping: dict, a_libs: dict, b_libs: dict) -> str:
    """Markdown of the ratios. a_libs / b_libs: {corner: (path, parsed library)}
    of the Iltri side and the kit side."""
    x1, x2 = point()
    o = ["# Iltri against the kit's standard cells", "",
         f"Figures reported against the kit (Iltri specification, section 8), written by "
         f"`{COMMAND}`; do not edit. Ratios Iltri/kit at the second index point of each axis "
         f"of the cell's own tables: {x1:g} ns input transition and {x2:g} pF load times the "
         "cell's drive (the column `load`), an index point of both cells' tables (the kit "
         "scales a cell's loads by its drive as Iltri does), so that figures compare point "
         "by point; delay 50 % to 50 %, internal energy per output edge.", "",
         "## Mapping", ""]
    o += md_table(["Iltri cell", "kit cell", "pins (Iltri: kit)", "built"],
                [[a, b, ", ".join(f"{k}: {v}" for k, v in pins.items()), "yes" if a in cells else "no"]
                 for a, (b, pins) in mapping.items()])
    o += ["", "## Runs", ""]
    o += md_table(["corner", "side", "file", "library", "sha256", "date, revision"],
                [[c, side, f"`{_rel(p)}`", g.args[0], sha(p),
                  ", ".join(g.attrs[k] for k in ("date", "revision") if k in g.attrs)
                  or "not recorded in the file"]
                 for c in a_libs for side, (p, g) in (("Iltri", a_libs[c]), ("kit", b_libs[c]))])
    o += ["", "## Ratios", ""]
    pairs = built_pairs(cells, mapping)
    if not pairs:
        o += ["No built cell has a counterpart: none of the cells of the mapping is built yet."]
        return "\n".join(o) + "\n"
    rows = []
    for a in pairs:
        b, pins = mapping[a]
        x1, x2 = point(a)
        for c in a_libs:
            tag = run_tag(a_libs[c][0], b_libs[c][0])
            for r in compare(a_libs[c][1], a, b_libs[c][1], b, pins, x1, x2):
                k = r.quantity
                rows.append([a, b, c, f"{x2:g}", f"{r.quantity} ({UNITS[r.quantity]})", r.arc, r.when,
                             r.edge, fmt(k, r.a), fmt(k, r.b), f"{r.ratio:.{RATIO_DECIMALS}f}", tag])
    o += md_table(HEAD, rows)
    return "\n".join(o) + "\n"


HEAD = ["Iltri cell", "kit cell", "corner", "load (pF)", "quantity", "arc", "when", "output edge",
        "Iltri", "kit", "Iltri/kit", "run"]


def _rel(p: Path) -> str:
    p = Path(p)
    try:
        return str(p.relative_to(ROOT))
    except ValueError:
        try:
            return "$PDK_ROOT/" + str(p.relative_to(pdk_root().parent))
        except ValueError:
            return str(p)


def check(md: str, cells: list[str], mapping: dict, a_libs: dict, b_libs: dict) -> list[str]:
    """Differences between a report and the Liberty files: every ratio row is
    recomputed from its own labels (cells, corner, quantity, arc, when, edge),
    and the rows must be exactly those of the built pairs at every corner."""
    try:
        tb = tables(md)
    except Exception as e:  # noqa: BLE001 - a report that does not parse fails
        return [str(e)]
    pairs = built_pairs(cells, mapping)
    if not pairs:
        if "Ratios" in tb or "No built cell has a counterpart" not in md:
            return ["no pair is built: the report must say so and hold no ratio table"]
        return []
    if "Ratios" not in tb:
        return ["no ratio table"]
    head, rows = tb["Ratios"]
    if head != HEAD:
        return [f"ratio columns {head}, expected {HEAD}"]
    want = {}
    errs = []
    for a in pairs:
        b, pins = mapping[a]
        x1, x2 = point(a)
        for c in a_libs:
            try:
                for x in compare(a_libs[c][1], a, b_libs[c][1], b, pins, x1, x2):
                    want[(a, b, c, f"{x2:g}", f"{x.quantity} ({UNITS[x.quantity]})", x.arc, x.when,
                          x.edge)] = (c, x)
            except KitCmpError as e:
                errs.append(f"{a}/{b} {c}: {e}")
    seen = set()
    for r in rows:
        key, (va, vb, ratio, tag) = tuple(r[:8]), r[8:]
        where = " ".join(key)
        if key in seen:
            errs.append(f"{where}: row twice")
        seen.add(key)
        if key not in want:
            errs.append(f"{where}: no such figure in the Liberty files")
            continue
        c, x = want[key]
        k = x.quantity
        if va != fmt(k, x.a) or vb != fmt(k, x.b):
            errs.append(f"{where}: {va} / {vb} shown, Liberty gives {fmt(k, x.a)} / {fmt(k, x.b)}")
        if ratio != f"{x.ratio:.{RATIO_DECIMALS}f}":
            errs.append(f"{where}: ratio {ratio} shown, Liberty gives {x.ratio:.{RATIO_DECIMALS}f}")
        if tag != run_tag(a_libs[c][0], b_libs[c][0]):
            errs.append(f"{where}: run {tag!r} is not the files read")
    for key in sorted(set(want) - seen):
        errs.append(f"{' '.join(key)}: figure missing from the report")
    return errs


def load(paths: dict) -> dict:
    out = {}
    for c, p in paths.items():
        try:
            out[c] = (Path(p), liberty.read(p))
        except liberty.LibertyError as e:
            raise KitCmpError(f"{c}: {e}") from None
    return out


def libraries() -> tuple[dict, dict]:
    cs = corners()
    return load({c: lib_path(c) for c in cs}), load({c: kit_lib_path(c) for c in cs})


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python3 -m iltri.kitcmp", description=__doc__.split("\n\n")[0])
    ap.add_argument("--commit", action="store_true", help="also write docs/kit-ratios.md")
    a = ap.parse_args(argv)
    try:
        a_libs, b_libs = libraries()
        md = report(CELLS, MAPPING, a_libs, b_libs)
    except (KitCmpError, liberty.LibertyError, FileNotFoundError) as e:
        print(f"kitcmp: {e}", file=sys.stderr)
        return 1
    out = build_dir("reports") / "kitcmp.txt"
    out.write_text(md)
    print(out)
    if a.commit:
        DOC.write_text(md)
        print(DOC)
    return 0


if __name__ == "__main__":
    sys.exit(main())
