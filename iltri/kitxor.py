"""Not a kit cell (Iltri specification, section 4.8): a KLayout XOR of Activ,
GatPoly and Metal1 of every Iltri cell against every sg13g2_stdcell cell.

Each pair is compared with both cells placed with their prBoundary's lower
left corner at the origin, in each of the four orientations of a row cell
(R0, MX, MY, R180). A pair is EQUAL when the XOR of all three layers is empty;
any equal pair fails the check. The check fails too when a layout cannot be
read, a cell is missing, or a kit cell has none of the three layers."""
from __future__ import annotations

import argparse
import sys
from pathlib import Path

import klayout.db as db

from .cells import CELLS
from .spec import build_dir, pdk_root
from .tech import LAYERS

COMPARED = ("Activ", "GatPoly", "Metal1")
ORIENTS = {"R0": db.Trans.R0, "MX": db.Trans.M0, "MY": db.Trans.M90, "R180": db.Trans.R180}


def kit_gds() -> Path:
    return pdk_root() / "libs.ref" / "sg13g2_stdcell" / "gds" / "sg13g2_stdcell.gds"


def _read(path: Path) -> db.Layout:
    if not Path(path).is_file():
        raise FileNotFoundError(path)
    ly = db.Layout()
    ly.read(str(path))
    return ly


def _regions(ly: db.Layout, cell: db.Cell) -> tuple[dict, db.Box]:
    bnd = ly.layer(*LAYERS["prBoundary"])
    box = db.Region(cell.begin_shapes_rec(bnd)).bbox()
    if box.empty():
        box = cell.bbox()
    out = {}
    for name in COMPARED:
        li = ly.layer(*LAYERS[name])
        out[name] = db.Region(cell.begin_shapes_rec(li)).merged()
    return out, box


def _normalised(regs: dict, box: db.Box, trans) -> dict:
    t = db.Trans(trans)
    b = box.transformed(t)
    move = db.Trans(db.Vector(-b.left, -b.bottom))
    return {k: r.transformed(t).transformed(move) for k, r in regs.items()}


def equal_pairs(ours: db.Layout, names: list[str], kit: db.Layout) -> list[tuple]:
    """(iltri cell, kit cell, orientation) for every pair whose XOR is empty."""
    if abs(ours.dbu - kit.dbu) > 1e-12:
        raise ValueError("database units differ")
    kit_cells = []
    for c in kit.each_cell():
        regs, box = _regions(kit, c)
        if all(r.is_empty() for r in regs.values()):
            continue
        kit_cells.append((c.name, regs, box))
    if not kit_cells:
        raise ValueError("no kit cell with Activ, GatPoly or Metal1 found")
    found = []
    for name in names:
        cell = ours.cell(name)
        if cell is None:
            raise KeyError(f"cell {name} not in the layout")
        regs, box = _regions(ours, cell)
        for kname, kregs, kbox in kit_cells:
            if (kbox.width(), kbox.height()) not in ((box.width(), box.height()),):
                continue  # a different outline cannot be the same cell
            a = _normalised(kregs, kbox, db.Trans.R0)
            for oname, o in ORIENTS.items():
                b = _normalised(regs, box, o)
                if all((a[k] ^ b[k]).is_empty() for k in COMPARED):
                    found.append((name, kname, oname))
    return found


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--gds", default=str(build_dir("gds") / "iltri_cells.gds"))
    args = ap.parse_args(argv)
    ours = _read(Path(args.gds))
    pairs = equal_pairs(ours, CELLS, _read(kit_gds()))
    lines = [f"kit-cell XOR: {len(CELLS)} Iltri cells against the sg13g2_stdcell cells "
             f"on {', '.join(COMPARED)}: {len(pairs)} equal pairs"]
    lines += [f"  EQUAL: {a} = {b} ({o})" for a, b, o in pairs]
    text = "\n".join(lines)
    print(text)
    (build_dir("reports") / "kitxor.txt").write_text(text + "\n")
    return 1 if pairs else 0


if __name__ == "__main__":
    sys.exit(main())
