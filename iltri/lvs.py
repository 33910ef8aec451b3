"""The LVS step (Iltri specification, section 4.2): the kit's KLayout LVS deck
compares each cell's layout with the CDL written from its Hdl21 module.

    python3 -m iltri.lvs [cells...]     (report: build/reports/lvs.txt)

A logic cell is tapless, so a cell with devices is compared as `<cell>_wrap`
(iltri_tap | cell | iltri_tap, built by the layout step) against a wrapper
subcircuit that this step writes around the committed CDL. A cell without
devices (tap, filler) is compared as `<cell>_ctx` = iltri_tap | cell |
reference cell | iltri_tap (see `row_of`): the kit's deck purges circuits
without devices, so such a cell alone leaves nothing to compare.

run_lvs.py exits 0 on a mismatch, and neither it nor the deck checks the
order of the top subcircuit's ports, so the verdict is the conjunction of:

* each subcircuit's port list in its CDL equals its cell's PORTS, and the top
  subcircuit's equals the labelled cell's PORTS (read back from the file);
* run_lvs.py exits 0 and its log holds "Congratulations! Netlists match." and
  not "Netlists don't match";
* the `.lvsdb` reads, holds both netlists and a cross-reference, every circuit,
  net, device, pin and subcircuit pair there has status Match, it holds no
  error or warning entry, and each port's layout net (named by its label) is
  paired with the reference net of the same name.

Anything missing, unreadable or unexpected is a failure. The routed block
(section 4.7) is run and judged by the same `launch_kit` and `kit_verdict`.
"""
from __future__ import annotations

import argparse
import os
import shutil
import sys
from dataclasses import dataclass, field
from pathlib import Path

from .cells import CELLS, cell_module
from .proc import run_in_group
from .schematic import SchematicError, committed_cdl, parse_cdl
from .spec import BUILD, build_dir, pdk_root

TAP = "iltri_tap"
RUN_LVS = Path("libs.tech/klayout/tech/lvs/run_lvs.py")
TIMEOUT_S = 900          # a hung run is a failure, not a wait
OUT_NAME = "run_lvs.out" # run_lvs.py's stdout and stderr, in the run folder
LOG_MATCH = "Congratulations! Netlists match."
LOG_MISMATCH = "Netlists don't match"


class LvsError(RuntimeError):
    """An input, a run or a result the LVS step cannot use."""


@dataclass
class Result:
    cell: str
    run_dir: Path
    problems: list[str] = field(default_factory=list)
    kit_match: bool | None = None     # the kit's verdict (log and .lvsdb); None: not reached

    @property
    def ok(self) -> bool:
        return not self.problems and self.kit_match is True

    def line(self) -> str:
        if self.ok:
            return f"{self.cell}: PASS"
        return f"{self.cell}: FAIL: " + "; ".join(self.problems or ["no verdict"])


def ports_of(cell: str) -> list[str]:
    return [p for p, _ in cell_module(cell).PORTS]


def read_subckt(path: Path, name: str) -> dict:
    """The `.SUBCKT name` of a CDL file (ports and lines)."""
    if not path.is_file():
        raise LvsError(f"CDL missing: {path}")
    subckts = parse_cdl(path.read_text(), str(path))
    if name not in subckts:
        raise LvsError(f"{path}: no .SUBCKT {name}")
    return subckts[name]


def subckt_text(name: str, sub: dict) -> str:
    body = [line for _ln, line in sub["lines"]]
    return "\n".join([f".SUBCKT {name} {' '.join(sub['ports'])}", *body, ".ENDS"])


def has_devices(sub: dict) -> bool:
    return any(line[0].upper() == "M" for _ln, line in sub["lines"])


def reference_cell() -> str:
    """The first cell of CELLS with devices: the neighbour that a cell without
    devices is compared beside (see `row_of`)."""
    for c in CELLS:
        if has_devices(read_subckt(committed_cdl(c), c)):
            return c
    raise LvsError("no cell with devices in CELLS")


def row_of(cell: str, cell_cdl: Path) -> tuple[str, list[str], str]:
    """(top name, row of cells left to right, the cell whose ports are the
    top's ports). A cell with devices: `<cell>_wrap` = tap | cell | tap. A
    cell without devices (tap, filler) cannot be compared alone: the kit's
    deck purges circuits without devices from the layout netlist, so nothing
    is left to compare. It is compared as `<cell>_ctx` = tap | cell |
    reference cell | tap, where a short, a stray device or a broken supply in
    it changes the reference cell's netlist."""
    if has_devices(read_subckt(cell_cdl, cell)):
        return f"{cell}_wrap", [TAP, cell, TAP], cell
    ref = reference_cell()
    return f"{cell}_ctx", [TAP, cell, ref, TAP], ref


def row_cdl(top: str, row: list[str], labelled: str, cdls: dict) -> tuple[str, list[str]]:
    """The CDL of a row: each cell's subcircuit (from `cdls[cell]`) and a top
    subcircuit with the ports of `labelled` that places the row, calling each
    cell by its PORTS order; and the problems found: a subcircuit whose port
    list differs from its cell's PORTS (the kit's deck still runs on it).
    Raises if a cell's port is not a port of the top."""
    ports = ports_of(labelled)
    parts = [f"* {top}: {' | '.join(row)}, for LVS (written by the LVS step)"]
    problems = []
    for c in dict.fromkeys(row):
        sub = read_subckt(cdls[c], c)
        want = ports_of(c)
        if sub["ports"] != want:
            problems.append(f"{cdls[c]}: .SUBCKT {c} ports {sub['ports']} != PORTS {want}")
        missing = [p for p in want if p not in ports]
        if missing:
            raise LvsError(f"{top}: ports {missing} of {c} are not ports of {labelled}")
        parts.append(subckt_text(c, sub))
    parts.append(f".SUBCKT {top} {' '.join(ports)}")
    parts += [f"X{i} {' '.join(ports_of(c))} {c}" for i, c in enumerate(row)]
    parts.append(".ENDS")
    return "\n".join(parts) + "\n", problems


def read_layout(gds: Path, top: str | None = None):
    """The layout in `gds` (a klayout.db.Layout), read before any LVS run so
    that a missing, empty (0 bytes) or unreadable file, or one without the
    top cell `top`, is a failure that says so. Raises LvsError."""
    import klayout.db as kdb

    gds = Path(gds)
    if not gds.is_file():
        raise LvsError(f"layout missing: {gds}")
    if gds.stat().st_size == 0:
        raise LvsError(f"layout empty (0 bytes): {gds}")
    ly = kdb.Layout()
    try:
        ly.read(str(gds))
    except Exception as exc:  # KLayout raises RuntimeError with its message
        raise LvsError(f"layout does not read: {gds}: {exc}") from None
    if top is not None and ly.cell(top) is None:
        raise LvsError(f"layout {gds} has no cell {top}")
    return ly


def row_gds(top: str, row: list[str], labelled: str, cells_gds: Path, out: Path) -> Path:
    """A row of the library's cells (read from the layout step's file of all
    cells) under `top`, abutted at their prBoundary widths, with the labelled
    cell's pin labels repeated at the top."""
    import klayout.db as kdb

    from .tech import LAYERS

    ly = read_layout(cells_gds)
    pr = ly.layer(*LAYERS["prBoundary"])
    topc = ly.create_cell(top)
    x = 0
    for c in row:
        cell = ly.cell(c)
        if cell is None:
            raise LvsError(f"{cells_gds}: no cell {c}")
        box = cell.bbox_per_layer(pr)
        if box.empty() or box.left != 0 or box.bottom != 0:
            raise LvsError(f"{cells_gds}: {c} has no prBoundary at the origin")
        topc.insert(kdb.CellInstArray(cell.cell_index(), kdb.Trans(x, 0)))
        if c == labelled:
            for lname in ("Metal1.text",):
                li = ly.layer(*LAYERS[lname])
                for sh in cell.shapes(li).each():
                    if sh.is_text():
                        topc.shapes(li).insert(sh.text.moved(x, 0))
        x += box.width()
    out.parent.mkdir(parents=True, exist_ok=True)
    topc.write(str(out))
    return out


def parse_log(path: Path) -> bool:
    """The kit's verdict from the LVS log: True on match, False on mismatch;
    raises if the log is missing or says neither (or both)."""
    if not path.is_file():
        raise LvsError(f"LVS log missing: {path}")
    text = path.read_text(errors="replace")
    match, mismatch = LOG_MATCH in text, LOG_MISMATCH in text
    if match == mismatch:
        raise LvsError(f"{path}: no single verdict in the LVS log "
                       f"(match={match}, mismatch={mismatch})")
    return match


def read_lvsdb(path: Path, top: str, ports: list[str]) -> list[str]:
    """Every problem the .lvsdb shows (empty list: a full match, with each
    port's layout net paired with the reference net of the same name).
    Raises if it is missing or unreadable."""
    import klayout.db as kdb

    if not path.is_file():
        raise LvsError(f".lvsdb missing: {path}")
    lvs = kdb.LayoutVsSchematic()
    try:
        lvs.read(str(path))
    except Exception as exc:  # KLayout raises RuntimeError with its message
        raise LvsError(f"{path}: unreadable: {exc}") from None
    layout, ref, xref = lvs.netlist(), lvs.reference, lvs.xref()
    if layout is None or ref is None or xref is None:
        raise LvsError(f"{path}: lacks the layout netlist, the reference or the cross-reference")
    problems = [f"lvsdb log: {e.message}" for e in lvs.each_log_entry()
                if e.severity in (kdb.Severity.Error, kdb.Severity.Warning)]
    match = kdb.NetlistCrossReference.Match
    pairs = list(xref.each_circuit_pair())
    if not pairs:
        raise LvsError(f"{path}: no circuit pairs in the cross-reference")

    def name(obj):
        n = obj.expanded_name() if hasattr(obj, "expanded_name") else obj.name
        return n() if callable(n) else n

    top_pair = None
    for cp in pairs:
        a, b = cp.first(), cp.second()
        cname = name(a) if a else name(b)
        if a is not None and b is not None and name(a).upper() == name(b).upper() == top.upper():
            top_pair = cp
        if cp.status() != match:
            problems.append(f"circuit {cname}: {cp.status()}")
        for kind, it in (("net", xref.each_net_pair), ("device", xref.each_device_pair),
                         ("pin", xref.each_pin_pair), ("subcircuit", xref.each_subcircuit_pair)):
            for p in it(cp):
                if p.status() != match:
                    x, y = p.first(), p.second()
                    problems.append(f"{cname}: {kind} {name(x) if x else '-'} / "
                                    f"{name(y) if y else '-'}: {p.status()}")
    if top_pair is None:
        raise LvsError(f"{path}: top circuit {top} not paired in the cross-reference")
    # Each port: the layout net of that name (its label) must be the one
    # paired with the reference net of that name. (The circuits are taken
    # from the netlists: iterating a circuit got from a pair crashes KLayout.)
    paired = {}
    for p in xref.each_net_pair(top_pair):
        if p.first() is not None and p.second() is not None:
            paired[name(p.first()).upper()] = name(p.second()).upper()
    lay_top = layout.circuit_by_name(top)
    ref_top = ref.circuit_by_name(top.upper()) or ref.circuit_by_name(top)
    if lay_top is None or ref_top is None:
        raise LvsError(f"{path}: top circuit {top} missing from a netlist")
    lay_names = {name(n).upper() for n in lay_top.each_net() if name(n)}
    ref_pins = [name(p).upper() for p in ref_top.each_pin()]
    if ref_pins != [q.upper() for q in ports]:
        problems.append(f"reference top ports {ref_pins} != ports {ports}")
    for q in ports:
        if q.upper() not in lay_names:
            problems.append(f"port {q}: no layout net named {q} (label missing)")
        elif paired.get(q.upper()) != q.upper():
            problems.append(f"port {q}: layout net {q} pairs with reference net "
                            f"{paired.get(q.upper())}")
    return problems


def launch_kit(gds: Path, netlist: Path, top: str, run_dir: Path) -> None:
    """The kit's run_lvs.py on gds (top `top`) against netlist, in run_dir
    (its output in run_dir/run_lvs.out); raises if it cannot run, fails, or
    times out (then with its whole process group killed). The kit's default
    flat mode and strict top-port comparison are used, for cells and block."""
    script = pdk_root() / RUN_LVS
    if not script.is_file():
        raise LvsError(f"kit LVS script missing: {script}")
    read_layout(gds, top)
    python = os.environ.get("PYTHON_EXE") or sys.executable
    # The kit names its log and .lvsdb after the layout file: use a copy.
    layout = run_dir / f"{top}.gds"
    if layout.resolve() != gds.resolve():
        shutil.copyfile(gds, layout)
    cmd = [python, str(script), f"--layout={layout}", f"--netlist={netlist}",
           f"--topcell={top}", f"--run_dir={run_dir}"]
    out = run_dir / OUT_NAME
    try:
        rc = run_in_group(cmd, run_dir, out, TIMEOUT_S)
    except TimeoutError as exc:
        raise LvsError(f"run_lvs.py {exc}") from None
    except FileNotFoundError as exc:
        raise LvsError(f"cannot start run_lvs.py: {exc}") from None
    if rc != 0:
        raise LvsError(f"run_lvs.py exit {rc} (see {out})")


def kit_verdict(run_dir: Path, top: str, ports: list[str]) -> list[str]:
    """The problems found in the log and .lvsdb of a run (empty: a match);
    raises if either is missing or says no verdict."""
    problems = [] if parse_log(run_dir / f"{top}.log") else ["log: netlists don't match"]
    db = read_lvsdb(run_dir / f"{top}.lvsdb", top, ports)
    if not problems and db:
        problems.append("log says match but the .lvsdb shows problems")
    return problems + db


def run_cell(cell: str, gds: Path | None = None, cell_cdl: Path | None = None,
             run_dir: Path | None = None, cells_gds: Path | None = None) -> Result:
    """LVS of one cell. A cell with devices: `gds` holds `<cell>_wrap`
    (default build/gds/<cell>_wrap.gds). A cell without: its row is built
    from `cells_gds` (default build/gds/iltri_cells.gds). `cell_cdl` is the
    cell's CDL (default: the committed one)."""
    cell_cdl = Path(cell_cdl or committed_cdl(cell)).resolve()
    run_dir = Path(run_dir or BUILD / "lvs" / cell).resolve()
    if run_dir.exists():
        shutil.rmtree(run_dir)
    run_dir.mkdir(parents=True)
    res = Result(cell, run_dir)
    try:
        top, row, labelled = row_of(cell, cell_cdl)
        ports = ports_of(labelled)
        cdls = {c: committed_cdl(c) for c in row}
        cdls[cell] = cell_cdl
        netlist = run_dir / f"{top}.cdl"
        text, port_problems = row_cdl(top, row, labelled, cdls)
        res.problems += port_problems
        netlist.write_text(text)
        back = read_subckt(netlist, top)["ports"]
        if back != ports:
            res.problems.append(f"top ports {back} != PORTS of {labelled} {ports}")
        if labelled == cell:
            gds = Path(gds or BUILD / "gds" / f"{top}.gds").resolve()
            read_layout(gds, top)
        else:
            gds = row_gds(top, row, labelled,
                          Path(cells_gds or BUILD / "gds" / "iltri_cells.gds").resolve(),
                          run_dir / f"{top}.gds")
        launch_kit(gds, netlist, top, run_dir)
        kit = kit_verdict(run_dir, top, ports)
        res.kit_match = not kit
        res.problems += kit
    except (LvsError, SchematicError, OSError) as exc:
        res.problems.append(str(exc))
    return res


def report(results: list[Result], path: Path) -> None:
    lines = ["LVS (Iltri specification, section 4.2): the kit's KLayout deck on "
             "<cell>_wrap = iltri_tap | cell | iltri_tap (cells without devices: "
             "<cell>_ctx = iltri_tap | cell | reference cell | iltri_tap) against the "
             "CDL written from the Hdl21 modules"]
    lines += [r.line() + f"  [{r.run_dir}]" for r in results]
    n_ok = sum(r.ok for r in results)
    lines.append(f"{n_ok} of {len(results)} cells pass")
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python3 -m iltri.lvs",
                                 description="LVS of each cell against its CDL.")
    ap.add_argument("cells", nargs="*", help="cells (default: every cell)")
    args = ap.parse_args(argv)
    cells = args.cells or list(CELLS)
    unknown = [c for c in cells if c not in CELLS]
    if unknown:
        ap.error(f"unknown cells: {unknown}")
    results = []
    for cell in cells:
        r = run_cell(cell)
        print("lvs: " + r.line(), flush=True)
        results.append(r)
    report(results, build_dir("reports") / "lvs.txt")
    return 0 if all(r.ok for r in results) else 1


if __name__ == "__main__":
    sys.exit(main())
