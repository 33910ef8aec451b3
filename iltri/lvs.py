"""The LVS step (Iltri specification, section 4.2): the kit's KLayout LVS deck
compares each cell's layout with the CDL written from its Hdl21 module.

    python3 -m iltri.lvs [--jobs N] [cells...]
        (verdicts: build/reports/lvs.json, read by the tests; build/reports/lvs.txt)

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

The build step runs the rows independently, at most `--jobs` at once, each
in a run folder of its own (build/lvs/<cell>). run_lvs.py has no thread
option (its KLayout runs one thread: CPU time equals wall time in a single
run). Before each run the SHA-256 of the layout and of every CDL the row is
made from is taken, and again after it (a file changed during the run fails
the row). The verdict file build/reports/lvs.json holds, per row: the
verdict and its reasons, the kit's log verdict, the port-order check, those
hashes and the hashes of the run folder's log, .lvsdb, kit output and row
CDL. It is removed before the runs, so no old verdict survives a failed
step. `check_report` judges whether it may be read: missing, garbled, a row
lacking, older than a layout, CDL or source it was made from (the cells'
stick and .py files, the layout and LVS code with the modules they import,
the cell list, the specification), a hashed file changed since, or a layout
older than one of its sources (a layout step that failed and left an old
file) -- each is a problem, and a test that finds one fails.
"""
from __future__ import annotations

import argparse
import json
import os
import resource
import shutil
import sys
import time
import multiprocessing
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from .cells import CELLS, cell_module
from . import fresh
from .fresh import cell_sources, module_sources
from .proc import run_in_group
from .schematic import SchematicError, committed_cdl, parse_cdl
from .spec import BUILD, SPEC_FILE, build_dir, cores, pdk_root

TAP = "iltri_tap"
RUN_LVS = Path("libs.tech/klayout/tech/lvs/run_lvs.py")
TIMEOUT_S = 900          # a hung run is a failure, not a wait
OUT_NAME = "run_lvs.out" # run_lvs.py's stdout and stderr, in the run folder
LOG_MATCH = "Congratulations! Netlists match."
LOG_MISMATCH = "Netlists don't match"
REPORT_JSON = "lvs.json"
REPORT_TXT = "lvs.txt"


class LvsError(RuntimeError):
    """An input, a run or a result the LVS step cannot use."""


@dataclass
class Result:
    cell: str
    run_dir: Path
    problems: list[str] = field(default_factory=list)
    kit_match: bool | None = None     # the kit's verdict (log and .lvsdb); None: not reached
    log_match: bool | None = None     # the kit's log alone; None: not read
    top: str = ""
    row: list[str] = field(default_factory=list)
    port_problems: list[str] = field(default_factory=list)
    ports_checked: bool = False       # the CDL's and the .lvsdb's port checks both ran
    inputs: dict = field(default_factory=dict)   # role -> {"path", "sha256"}, before the run
    seconds: float = 0.0

    @property
    def ok(self) -> bool:
        return not self.problems and self.kit_match is True

    @property
    def port_order_ok(self) -> bool:
        return self.ports_checked and not self.port_problems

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
    pairs, port = read_lvsdb_parts(path, top, ports)
    return pairs + port


def read_lvsdb_parts(path: Path, top: str, ports: list[str]) -> tuple[list[str], list[str]]:
    """read_lvsdb's problems in two lists: (log entries and pairs not
    Match, the port checks: the reference top's port order and each port's
    layout net paired by name)."""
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
    port_problems = []
    if ref_pins != [q.upper() for q in ports]:
        port_problems.append(f"reference top ports {ref_pins} != ports {ports}")
    for q in ports:
        if q.upper() not in lay_names:
            port_problems.append(f"port {q}: no layout net named {q} (label missing)")
        elif paired.get(q.upper()) != q.upper():
            port_problems.append(f"port {q}: layout net {q} pairs with reference net "
                                 f"{paired.get(q.upper())}")
    return problems, port_problems


def launch_kit(gds: Path, netlist: Path, top: str, run_dir: Path) -> None:
    """The kit's run_lvs.py on gds (top `top`) against netlist, in run_dir
    (its output in run_dir/run_lvs.out); raises if it cannot run, fails, or
    times out (then with its whole process group killed). The kit's default
    flat mode and strict top-port comparison are used, for cells and block."""
    script = pdk_root() / RUN_LVS
    if not script.is_file():
        raise LvsError(f"kit LVS script missing: {script}")
    read_layout(gds, top)
    python = os.environ.get("PYTHON_EXE", "")
    if not python or not Path(python).is_file() or not os.access(python, os.X_OK):
        # the kit's scripts need the Python that has its klayout module; no other stands in
        raise LvsError(f"PYTHON_EXE (the kit's Python) not set or not executable: {python!r}")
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
    return kit_verdict_parts(run_dir, top, ports)[1]


def kit_verdict_parts(run_dir: Path, top: str, ports: list[str]) -> tuple[bool, list[str], list[str]]:
    """(the log's verdict, every problem as kit_verdict gives them, the port
    problems among them); raises as kit_verdict."""
    log_match = parse_log(run_dir / f"{top}.log")
    problems = [] if log_match else ["log: netlists don't match"]
    pairs, port = read_lvsdb_parts(run_dir / f"{top}.lvsdb", top, ports)
    db = pairs + port
    if not problems and db:
        problems.append("log says match but the .lvsdb shows problems")
    return log_match, problems + db, port


sha256 = fresh.sha256


def _hashed(path: Path) -> dict:
    path = Path(path).resolve()
    return {"path": str(path), "sha256": sha256(path) if path.is_file() else None}


def run_cell(cell: str, gds: Path | None = None, cell_cdl: Path | None = None,
             run_dir: Path | None = None, cells_gds: Path | None = None) -> Result:
    """LVS of one cell. A cell with devices: `gds` holds `<cell>_wrap`
    (default build/gds/<cell>_wrap.gds). A cell without: its row is built
    from `cells_gds` (default build/gds/iltri_cells.gds). `cell_cdl` is the
    cell's CDL (default: the committed one). The layout and CDLs judged are
    hashed before the run and again after it (`Result.inputs`)."""
    t0 = time.monotonic()
    cell_cdl = Path(cell_cdl or committed_cdl(cell)).resolve()
    run_dir = Path(run_dir or BUILD / "lvs" / cell).resolve()
    if run_dir.exists():
        shutil.rmtree(run_dir)
    run_dir.mkdir(parents=True)
    res = Result(cell, run_dir)
    try:
        top, row, labelled = row_of(cell, cell_cdl)
        res.top, res.row = top, row
        ports = ports_of(labelled)
        cdls = {c: committed_cdl(c) for c in row}
        cdls[cell] = cell_cdl
        if labelled == cell:
            src_gds = Path(gds or BUILD / "gds" / f"{top}.gds").resolve()
        else:
            src_gds = Path(cells_gds or BUILD / "gds" / "iltri_cells.gds").resolve()
        res.inputs = {"gds": _hashed(src_gds),
                      **{f"cdl:{c}": _hashed(cdls[c]) for c in dict.fromkeys(row)}}
        netlist = run_dir / f"{top}.cdl"
        text, port_problems = row_cdl(top, row, labelled, cdls)
        res.port_problems += port_problems
        netlist.write_text(text)
        back = read_subckt(netlist, top)["ports"]
        if back != ports:
            res.port_problems.append(f"top ports {back} != PORTS of {labelled} {ports}")
        res.problems += res.port_problems
        if labelled == cell:
            read_layout(src_gds, top)
            gds = src_gds
        else:
            gds = row_gds(top, row, labelled, src_gds, run_dir / f"{top}.gds")
        launch_kit(gds, netlist, top, run_dir)
        res.log_match, kit, port = kit_verdict_parts(run_dir, top, ports)
        res.kit_match = not kit
        res.problems += kit
        res.port_problems += port
        res.ports_checked = True
        after = {k: _hashed(v["path"]) for k, v in res.inputs.items()}
        changed = [v["path"] for k, v in res.inputs.items() if after[k] != v]
        if changed:
            res.problems.append(f"input changed during the run: {changed}")
    except (LvsError, SchematicError, OSError) as exc:
        res.problems.append(str(exc))
    res.seconds = time.monotonic() - t0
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


# --- the build's verdict file and what it was made from --------------------------
# The files of a finished run folder that the verdict was read from (hashed).
RUN_FILES = ("{top}.log", "{top}.lvsdb", OUT_NAME, "{top}.cdl")


def row_sources(row: list[str]) -> list[Path]:
    """The sources a row's layout and CDLs are made from: the two sources of
    each of its cells with the cell list, the layout code and the LVS step's
    code with every project module they import, and the specification."""
    return (cell_sources(dict.fromkeys(row)) + module_sources("iltri.layout")
            + module_sources("iltri.lvs") + [SPEC_FILE])


def gds_sources(row: list[str]) -> list[Path]:
    """What a built layout is made from: its cells' stick files and the layout code."""
    return ([Path(p) for p in cell_sources(dict.fromkeys(row)) if Path(p).suffix == ".stick"]
            + module_sources("iltri.layout") + [SPEC_FILE])


def expected_rows(cells=None, build: Path | None = None) -> list[dict]:
    """What the build's verdict file must hold, one dict a cell: cell, top,
    row, the layout and the CDL of each cell of the row."""
    build = Path(build or BUILD)
    out = []
    for c in cells or CELLS:
        top, row, labelled = row_of(c, committed_cdl(c))
        gds = build / "gds" / (f"{top}.gds" if labelled == c else "iltri_cells.gds")
        out.append({"cell": c, "top": top, "row": row, "gds": gds.resolve(),
                    "cdl": {x: committed_cdl(x).resolve() for x in dict.fromkeys(row)}})
    return out


def row_entry(r: Result) -> dict:
    files = {}
    for f in RUN_FILES:
        name = f.format(top=r.top)
        files[name] = _hashed(r.run_dir / name) if r.top else {"path": name, "sha256": None}
    return {"cell": r.cell, "top": r.top, "row": r.row, "passed": r.ok,
            "reasons": list(r.problems), "kit_match": r.kit_match,
            "log_verdict": {True: "match", False: "mismatch", None: None}[r.log_match],
            "port_order": {"checked": r.ports_checked, "ok": r.port_order_ok,
                           "problems": list(r.port_problems)},
            "gds": r.inputs.get("gds"),
            "cdl": {k.split(":", 1)[1]: v for k, v in r.inputs.items() if k.startswith("cdl:")},
            "run_dir": str(r.run_dir), "run_files": files,
            "seconds": round(r.seconds, 2), "line": r.line()}


def report_dict(results: list[Result], jobs: int, wall_s: float, cpu_s: float) -> dict:
    return {"gate": "kit run_lvs.py, one run a row, in parallel",
            "jobs": jobs, "wall_s": round(wall_s, 2), "cpu_s": round(cpu_s, 2),
            "passed": bool(results) and all(r.ok for r in results),
            "rows": {r.cell: row_entry(r) for r in results}}


def _is_hashed(h) -> bool:
    return isinstance(h, dict) and isinstance(h.get("path"), str) and isinstance(h.get("sha256"), str)


def _well_formed(data) -> bool:
    if not (isinstance(data, dict) and isinstance(data.get("rows"), dict)
            and isinstance(data.get("passed"), bool)):
        return False
    for e in data["rows"].values():
        if not (isinstance(e, dict) and isinstance(e.get("passed"), bool)
                and isinstance(e.get("reasons"), list) and isinstance(e.get("row"), list)
                and isinstance(e.get("top"), str) and isinstance(e.get("run_dir"), str)
                and e.get("kit_match") in (True, False, None)
                and e.get("log_verdict") in ("match", "mismatch", None)
                and isinstance(e.get("port_order"), dict)
                and isinstance(e["port_order"].get("ok"), bool)
                and isinstance(e.get("cdl"), dict) and isinstance(e.get("run_files"), dict)
                and (e.get("gds") is None or isinstance(e.get("gds"), dict))):
            return False
    return True


def check_report(report: Path, expected: list[dict]) -> tuple[dict | None, dict]:
    """(the verdict file's data or None, problems): problems[""] lists what
    makes the whole file unusable (missing, garbled, older than a layout,
    CDL or source it was made from or than this step's code, rows no longer
    built); problems[cell] what makes one expected row's verdict unusable
    (absent; made from another layout or CDL; a layout, CDL or run-folder
    file changed since; a layout older than one of its sources: a layout
    step that failed and left an old file). `expected` as `expected_rows`."""
    report = Path(report)
    probs: dict[str, list[str]] = {"": []}
    for e in expected:
        probs[e["cell"]] = []
    if not report.is_file():
        probs[""].append(f"verdict file missing: {report} (run `python3 -m iltri.lvs`)")
        return None, probs
    try:
        data = json.loads(report.read_text())
    except (ValueError, OSError) as exc:
        probs[""].append(f"verdict file does not parse: {exc}")
        return None, probs
    if not _well_formed(data):
        probs[""].append("verdict file is not an LVS verdict (keys or types wrong)")
        return None, probs
    made_from: list[Path] = []
    for e in expected:
        made_from += [Path(e["gds"]), *map(Path, e["cdl"].values()), *row_sources(e["row"])]
    probs[""] += fresh.older_than(report, made_from)
    extra = sorted(set(data["rows"]) - {e["cell"] for e in expected})
    if extra:
        probs[""].append(f"verdict file holds rows no longer built: {extra}")
    for e in expected:
        cell, mine = e["cell"], probs[e["cell"]]
        got = data["rows"].get(cell)
        if got is None:
            mine.append(f"{cell} not in the verdict file")
            continue
        if got["top"] != e["top"] or got["row"] != e["row"]:
            mine.append(f"verdict is for {got['top']} {got['row']}, not {e['top']} {e['row']}")
        judged = {"layout": (got.get("gds"), Path(e["gds"]))}
        for c, path in e["cdl"].items():
            judged[f"CDL of {c}"] = (got["cdl"].get(c), Path(path))
        extra_cdl = sorted(set(got["cdl"]) - set(e["cdl"]))
        if extra_cdl:
            mine.append(f"verdict made from CDLs of cells not in the row: {extra_cdl}")
        for what, (h, path) in judged.items():
            if not _is_hashed(h):
                mine.append(f"{what}: no hash in the verdict")
            elif Path(h["path"]) != path.resolve():
                mine.append(f"{what}: verdict made from {h['path']}, not {path}")
            elif not path.is_file():
                mine.append(f"{what}: {path} is missing")
            elif sha256(path) != h["sha256"]:
                mine.append(f"{what}: {path} changed since the verdict")
        for name, h in got["run_files"].items():
            if not _is_hashed(h):
                mine.append(f"run folder file {name}: no hash in the verdict")
            elif not Path(h["path"]).is_file():
                mine.append(f"run folder file {h['path']} is missing")
            elif sha256(h["path"]) != h["sha256"]:
                mine.append(f"run folder file {h['path']} changed since the verdict")
        mine += fresh.layout_older_than_sources(e["gds"], gds_sources(e["row"]))
    return data, probs


def _children_cpu() -> float:
    r = resource.getrusage(resource.RUSAGE_CHILDREN)
    return r.ru_utime + r.ru_stime


def run_all(cells: list[str], jobs: int) -> list[Result]:
    """LVS of each cell, at most `jobs` runs at once (each in build/lvs/<cell>,
    each from a worker process of its own, so that KLayout's Python module is
    never used by two threads); results in the order of `cells`. The workers
    are joined before this returns, so their CPU time and their children's
    counts in RUSAGE_CHILDREN."""
    ctx = multiprocessing.get_context("spawn")
    with ProcessPoolExecutor(max_workers=max(1, min(jobs, len(cells))), mp_context=ctx) as pool:
        return list(pool.map(run_cell, cells))


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python3 -m iltri.lvs",
                                 description="LVS of each cell against its CDL.")
    ap.add_argument("cells", nargs="*", help="cells (default: every cell)")
    ap.add_argument("--jobs", type=int, default=cores(),
                    help="LVS runs at once (default: the number of cores)")
    args = ap.parse_args(argv)
    cells = args.cells or list(CELLS)
    unknown = [c for c in cells if c not in CELLS]
    if unknown:
        ap.error(f"unknown cells: {unknown}")
    if args.jobs < 1:
        ap.error("--jobs must be at least 1")
    reports = build_dir("reports")
    for f in (REPORT_JSON, REPORT_TXT):          # no old verdict survives a failed step
        (reports / f).unlink(missing_ok=True)
    t0, c0 = time.monotonic(), _children_cpu()
    results = run_all(cells, args.jobs) if cells else []
    wall, cpu = time.monotonic() - t0, _children_cpu() - c0
    for r in results:
        print("lvs: " + r.line() + f" ({r.seconds:.1f} s)", flush=True)
    n_ok = sum(r.ok for r in results)
    print(f"LVS step: {'PASS' if n_ok == len(results) else 'FAIL'} ({n_ok}/{len(results)} rows "
          f"match; {len(results)} kit runs, at most {args.jobs} at once; wall {wall:.1f} s, "
          f"CPU {cpu:.1f} s (user+sys of children))", flush=True)
    report(results, reports / REPORT_TXT)
    (reports / REPORT_JSON).write_text(
        json.dumps(report_dict(results, args.jobs, wall, cpu), indent=1) + "\n")
    return 0 if all(r.ok for r in results) else 1


if __name__ == "__main__":
    sys.exit(main())
