"""Build the GDS files of the library from the stick diagrams (Iltri
specification, section 3, item 2; the DRC set-ups of section 4, item 1).

    python3 -m iltri.layout [--out build/gds] [--png]

writes, for every cell of `iltri.cells.CELLS`:
  <cell>.gds        top cell <cell>
  <cell>_wrap.gds   top cell <cell>_wrap: iltri_tap | <cell> | iltri_tap, with the
                    cell's pin labels repeated at the top for LVS
and iltri_array.gds (top iltri_array: every cell beside itself and on both
sides beside its neighbour in the list, taps at the row ends and within the
latch-up distance, three rows with the middle row mirrored about the x axis
so that rows share their rails; see `array_row`) and iltri_cells.gds
(every cell). With --png, <cell>.png pictures of the logic cells.
"""
from __future__ import annotations

import argparse
import sys
from pathlib import Path

import klayout.db as kdb

from .cells import CELLS, cell_dir, cell_module
from .spec import build_dir, pdk_root
from .stick import Compiled, compile_file
from .tech import DBU_UM, LAYERS, RULES, template, um2dbu

TAP = "iltri_tap"


def stick_path(name: str) -> Path:
    return cell_dir(name) / f"{name}.stick"


def compile_cell(name: str, path: Path | None = None) -> Compiled:
    """Compile a cell's stick file (or `path`, a copy of it) and check it
    against the cell's .py: the same name and exactly the pins of PORTS."""
    path = stick_path(name) if path is None else Path(path)
    c = compile_file(path)
    if c.name != name:
        raise ValueError(f"{path}: names cell {c.name!r}, expected {name!r}")
    ports = {p for p, _ in cell_module(name).PORTS}
    have = set(c.pins) | {"VDD", "VSS"}
    if have != ports:
        raise ValueError(f"{name}: pins {sorted(have)} differ from PORTS {sorted(ports)}")
    return c


def new_layout() -> kdb.Layout:
    ly = kdb.Layout()
    ly.dbu = DBU_UM
    return ly


def _cell(ly: kdb.Layout, compiled: dict, name: str) -> kdb.Cell:
    c = ly.cell(name)
    return c if c is not None else compiled[name].insert(ly)


def place_row(ly, top, compiled, names, y_um, mirror):
    """Abut `names` left to right; mirrored rows are flipped about the x axis
    and shifted up by one row height so that the edge at y_um is shared."""
    x = 0.0
    h = template().site_h
    for n in names:
        cell = _cell(ly, compiled, n)
        if mirror:
            t = kdb.Trans(kdb.Trans.M0, um2dbu(x), um2dbu(y_um + h))
        else:
            t = kdb.Trans(kdb.Trans.R0, um2dbu(x), um2dbu(y_um))
        top.insert(kdb.CellInstArray(cell.cell_index(), t))
        x = round(x + compiled[n].width, 6)
    return x


def write_cell(compiled: dict, name: str, out: Path) -> Path:
    ly = new_layout()
    compiled[name].insert(ly)
    path = out / f"{name}.gds"
    ly.write(str(path))
    return path


def write_wrap(compiled: dict, name: str, out: Path) -> Path:
    ly = new_layout()
    top = ly.create_cell(f"{name}_wrap")
    place_row(ly, top, compiled, [TAP, name, TAP], 0.0, False)
    x0 = compiled[TAP].width
    text = ly.layer(*LAYERS["Metal1.text"])
    for lname, t, x, y in compiled[name].labels:
        top.shapes(ly.layer(*LAYERS[lname])).insert(
            kdb.Text(t, kdb.Trans(um2dbu(x + x0), um2dbu(y))))
    del text
    path = out / f"{name}_wrap.gds"
    ly.write(str(path))
    return path


def array_row() -> list:
    """One row of the abutment array. Every cell but the tap, in list order,
    as `a a b a` for each neighbour b of a in the list (a beside itself and b
    on both sides of a), the last cell twice; taps at the row ends and
    wherever the run since the last tap would grow past the latch-up distance
    (the smaller of LU.a and LU.b), each such tap followed by the cell before
    it again, so that no pair of neighbours is lost."""
    inner = [n for n in CELLS if n != TAP]
    seq = []
    for a, b in zip(inner, inner[1:]):
        seq += [a, a, b, a]
    seq += inner[-1:] * 2
    limit = min(RULES["LU.a_ntap_dist"], RULES["LU.b_ptap_dist"])
    width = {n: compile_cell(n).width for n in set(seq)}
    row, run = [TAP], 0.0
    for k, n in enumerate(seq):
        if run + width[n] > limit:
            if k == 0 or width[seq[k - 1]] + width[n] > limit:
                raise ValueError(f"{n}: wider than the latch-up distance {limit} um with its neighbour")
            row += [TAP, seq[k - 1]]
            run = width[seq[k - 1]]
        row.append(n)
        run += width[n]
    return row + [TAP]


def write_array(compiled: dict, out: Path) -> Path:
    ly = new_layout()
    top = ly.create_cell("iltri_array")
    h = template().site_h
    row = array_row()
    for r, mirror in enumerate((False, True, False)):
        place_row(ly, top, compiled, row, r * h, mirror)
    path = out / "iltri_array.gds"
    ly.write(str(path))
    return path


def write_all_cells(compiled: dict, out: Path) -> Path:
    ly = new_layout()
    for n in CELLS:
        compiled[n].insert(ly)
    path = out / "iltri_cells.gds"
    ly.write(str(path))
    return path


def render_png(gds: Path, png: Path, size: int = 900) -> Path:
    """A picture of a cell in the kit's layer colours (its .lyp file)."""
    import klayout.lay as klay

    view = klay.LayoutView()
    view.load_layout(str(gds), True)
    lyp = pdk_root() / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"
    if not lyp.is_file():
        raise FileNotFoundError(lyp)
    view.load_layer_props(str(lyp))
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(png), size, size)
    return png


def build(out: Path, png: bool = False) -> list:
    out.mkdir(parents=True, exist_ok=True)
    compiled = {n: compile_cell(n) for n in CELLS}
    if TAP not in compiled:
        compiled[TAP] = compile_cell(TAP)
    written = []
    for n in CELLS:
        written.append(write_cell(compiled, n, out))
        written.append(write_wrap(compiled, n, out))
    written.append(write_array(compiled, out))
    written.append(write_all_cells(compiled, out))
    if png:
        for n in CELLS:
            if cell_module(n).KIND == "logic":
                written.append(render_png(out / f"{n}.gds", out / f"{n}.png"))
    return written


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    ap.add_argument("--out", type=Path, default=None, help="output folder (build/gds)")
    ap.add_argument("--png", action="store_true", help="also render the logic cells")
    a = ap.parse_args(argv)
    out = a.out if a.out is not None else build_dir("gds")
    for p in build(out, a.png):
        print(p)
    return 0


if __name__ == "__main__":
    sys.exit(main())
