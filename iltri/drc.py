"""The DRC gate (Iltri specification, section 4.1): the kit's KLayout run_drc.py
with --no_density and the full rule set (main deck and the extra rules deck),
one process with one KLayout thread (`THREADS`), in a run folder of its own per
run. The cells, the routed block (section 4.7) and the damaged copies of the
tests (section 4.9) all use the kit run and the judges here.

One layout, one verdict (`run_drc`, `judge`; the routed block): a layout
passes only when every one of these agree: the layout reads and holds its top
cell with shapes; run_drc.py exits 0; its output shows that both decks ran
with `THREADS` thread(s) and finished, that the whole run finished and that
the kit judged the layout clean; and its merged result database
(<gds stem>_<top>_full.lyrdb) exists, parses, names the top cell and holds
zero items. Anything else -- a missing tool, script, layout or report, an
unparsed item, a crash, a time-out -- is a FAIL with its reason. A run still
going after HANG_GUARD_S is killed with its whole process group (run_drc.py
starts KLayout as a child that would outlive it).

Many layouts, one run, a verdict each (`run_combined`, `judge_combined`): the
targets are copied, each flattened into a cell of its own named after the
target, into one layout whose top holds one instance of each, in a column
`GAP_UM` apart (far enough that no rule of the decks sees two targets at
once; see GAP_UM). The kit runs once on it. The RUN is judged as above except
that the kit's exit code and its clean or failed line speak for the whole
layout: the run is COMPLETE when the output and result database pass every
check of a single run, and the kit's status agrees with the items -- exit 0,
the kit's clean line, no item and no logged error; or exit 1, the kit's
failed line, at least one item, the rules the kit names as violated equal to
the rules of the items, and no logged error but the kit's own failure report.
Every item is then placed: its geometry, in the coordinates of the top (or of
a target's cell, moved by that cell's one instance), must lie inside the
placed bounding box of exactly one target. An item outside every box, an item
whose cell or geometry cannot be read, a missing result database or report
section, a target missing from the combined layout or one the run did not
ask for, or targets placed closer than GAP_UM make the whole run FAIL, and
with it every target. A TARGET passes only when the run is complete and no
item lies in its box; an item inside one target's box fails that target alone
(with its rules and counts), while the others of the same run still pass.

`python3 -m iltri.drc` checks every `<cell>_wrap` layout and the abutment
array in one combined run (build/drc/), prints a verdict per target and the
step's wall and CPU time, writes build/reports/drc.json (read by the tests,
with what each verdict was made from) and build/reports/drc.txt, and exits 1
on any failure. `--gds X --top T` checks one layout alone.
"""
from __future__ import annotations

import argparse
import json
import os
import re
import resource
import shutil
import sys
import time
import xml.etree.ElementTree as ET
from collections import Counter
from dataclasses import dataclass, field
from pathlib import Path

from . import fresh
from .cells import CELLS
from .proc import run_in_group  # noqa: F401  (the launcher of every kit tool)
from .spec import BUILD, ROOT, SPEC_FILE, build_dir, kit_env, pdk_root  # noqa: F401

KIT_SCRIPT = Path("libs.tech/klayout/tech/drc/run_drc.py")
OUT_NAME = "run_drc.out"           # run_drc.py's stdout and stderr, in the run folder
# Lines run_drc.py (and the KLayout decks it starts) print when each part ends.
DECKS_DONE = (
    "KLayout DRC run for tables 'main' completed",
    "KLayout DRC run for maximum ruleSet completed",
)
RUN_DONE = "Total DRC Run time"
KIT_CLEAN = "KLayout DRC Check Passed"
KIT_FAILED = "KLayout DRC Check Failed"
KIT_VIOLATED = re.compile(r"Violated rules are : \{(.*)\}")
KIT_ERROR = re.compile(r"\|\s*ERROR\s*\|")   # run_drc.py's log level column
# The ERROR lines of the kit's own failure report (check_drc_results in
# run_drc.py): a rule of '=' signs, the failed line and the violated rules.
KIT_FAILURE_REPORT = re.compile(r"\|\s*ERROR\s*\|\s*(?:=+|.*KLayout DRC Check Failed.*"
                                r"|Violated rules are : \{.*\})\s*$")
THREADS_RE = re.compile(r"KLayout will use (\d+) thread", re.I)   # each deck says it
EXIT_RE = re.compile(r"^# exit code: (-?\d+)$", re.M)            # written by run_in_group
HANG_GUARD_S = 1200                # a run still going after this is killed and FAILS
# KLayout threads per deck, set with the kit's own option --density_thr (run_drc.py
# passes it as the `threads` switch of every deck it starts). Its default is the
# number of cores; with 8 or 2 threads the extra-rule deck (sg13g2_maximal)
# stalled or crashed now and then on the routed block on this machine, with 1
# it ran every time.
THREADS = 1

# Space between the placed bounding boxes of the targets of a combined run.
# Of the rules that can apply to shapes like the cells' (devices, narrow wires,
# wells, taps), the one of longest reach is the latch-up distance (LU.a,
# LU.b: 20 um; NWell spaces are at most 1.8 um). Rules of longer reach in the
# kit's decks concern what no target draws (fillers, pads, Passiv, LBE, npn
# devices, slits in wide metal) or are off in this gate (density). At 60 um,
# three times the latch-up distance, a target can neither hide nor cause an
# item in another.
GAP_UM = 60.0
COMBINED_TOP = "iltri_drc_targets"
DBU_UM = 0.001
# Geometric values of a result-database item (KLayout writes "<kind>: <coords>").
GEOM_KINDS = ("polygon", "box", "edge-pair", "edge", "path")
_NUM = r"-?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?"
_PAIR = re.compile(rf"({_NUM}),({_NUM})")

TAP = "iltri_tap"
REPORT_JSON = "drc.json"
REPORT_TXT = "drc.txt"


@dataclass
class Verdict:
    target: str                    # the layout file
    top: str
    passed: bool = False
    reasons: list[str] = field(default_factory=list)
    violations: dict[str, int] = field(default_factory=dict)   # rule -> items
    rc: int | None = None
    seconds: float = 0.0
    run_dir: str = ""

    def fail(self, reason: str) -> "Verdict":
        self.reasons.append(reason)
        self.passed = False
        return self

    def line(self) -> str:
        head = "PASS" if self.passed else "FAIL"
        s = f"{head} {self.top} ({self.target}) rc={self.rc} {self.seconds:.1f}s"
        if self.violations:
            s += " violations: " + ", ".join(f"{r} x{n}" for r, n in sorted(self.violations.items()))
        if self.reasons:
            s += " | " + "; ".join(self.reasons)
        return s


@dataclass
class Item:
    """One item of a result database: its rule, its cell, the coordinate
    pairs (um) of its geometric values (None: no geometry could be read)."""
    rule: str
    cell: str
    points: list[tuple[float, float]] | None


def targets() -> list[tuple[Path, str]]:
    """(layout, top cell) of every DRC target: each cell between two taps, and
    the abutment array (Iltri specification, section 4.1)."""
    gds = BUILD / "gds"
    out = [(gds / f"{c}_wrap.gds", f"{c}_wrap") for c in CELLS]
    out.append((gds / "iltri_array.gds", "iltri_array"))
    return out


def check_layout(gds: Path, top: str) -> str | None:
    """None if the layout reads and holds `top` as a top cell with shapes,
    else the reason it does not (so that a wrong or empty top cannot pass)."""
    import klayout.db as kdb

    if not gds.is_file():
        return f"layout missing: {gds}"
    ly = kdb.Layout()
    try:
        ly.read(str(gds))
    except Exception as exc:  # noqa: BLE001 - any read error fails the gate
        return f"layout does not read: {exc}"
    cell = ly.cell(top)
    if cell is None:
        return f"top cell {top} not in {gds.name}"
    if cell.cell_index() not in [c.cell_index() for c in ly.top_cells()]:
        return f"{top} is not a top cell of {gds.name}"
    if cell.bbox().empty():
        return f"top cell {top} is empty"
    return None


# --- the result database -----------------------------------------------------------
def _points(values: ET.Element | None) -> list[tuple[float, float]] | None:
    """Coordinate pairs of the geometric values of an item; None when it has no
    geometric value or one whose coordinates do not read."""
    if values is None:
        return None
    pts: list[tuple[float, float]] = []
    seen = False
    for val in values.findall("value"):
        text = (val.text or "").strip()
        kind, _, rest = text.partition(":")
        if kind.strip() not in GEOM_KINDS:
            continue
        seen = True
        pairs = [(float(x), float(y)) for x, y in _PAIR.findall(rest)]
        if not pairs:
            return None
        pts += pairs
    return pts if seen else None


def read_lyrdb(path: Path, top: str) -> tuple[list[Item] | None, str | None]:
    """(items, None) from a KLayout result database, or (None, reason) when it
    is missing, does not parse, is not this top's report or an item has no rule."""
    if not path.is_file():
        return None, f"result database missing: {path.name}"
    try:
        root = ET.parse(path).getroot()
    except (ET.ParseError, OSError) as exc:
        return None, f"result database does not parse: {exc}"
    if root.tag != "report-database":
        return None, f"result database root is <{root.tag}>, not <report-database>"
    tc = root.findtext("top-cell")
    if tc is None or tc.strip() != top:
        return None, f"result database is for top cell {tc!r}, not {top!r}"
    if root.find("categories") is None or len(root.find("categories")) == 0:
        return None, "result database lists no rule categories"
    items = root.find("items")
    if items is None:
        return None, "result database has no <items> section"
    out = []
    for it in items:
        if it.tag != "item":
            return None, f"unexpected <{it.tag}> in <items>"
        cat = (it.findtext("category") or "").strip().strip("'\"")
        if not cat:
            return None, "an item without a rule category"
        out.append(Item(cat, (it.findtext("cell") or "").strip(), _points(it.find("values"))))
    return out, None


def parse_lyrdb(path: Path, top: str) -> tuple[dict[str, int] | None, str | None]:
    """(rule -> item count, None) from a KLayout result database, or (None,
    reason) when it is missing, does not parse, or is not this top's report."""
    items, why = read_lyrdb(path, top)
    if items is None:
        return None, why
    return dict(Counter(i.rule for i in items)), None


# --- judging a run folder --------------------------------------------------------
def _judge_output(v: Verdict, text: str | None) -> None:
    """The checks of run_drc.py's output that do not depend on the items."""
    if text is None:
        v.fail(f"run output missing: {OUT_NAME}")
        return
    for mark in DECKS_DONE + (RUN_DONE,):
        if mark not in text:
            v.fail(f"run output lacks '{mark}' (run did not finish)")
    if "Traceback (most recent call last)" in text:
        v.fail("run_drc.py raised an exception")
    threads = [int(n) for n in THREADS_RE.findall(text)]
    if len(threads) != len(DECKS_DONE) or set(threads) != {THREADS}:
        v.fail(f"decks ran with threads {threads}, not {THREADS} in each of {len(DECKS_DONE)}")


def _read_run(run_dir: Path, gds: Path, v: Verdict) -> tuple[str | None, list[Item] | None]:
    out = run_dir / OUT_NAME
    text = out.read_text(errors="replace") if out.is_file() else None
    _judge_output(v, text)
    items, why = read_lyrdb(run_dir / f"{gds.stem}_{v.top}_full.lyrdb", v.top)
    if why:
        v.fail(why)
    else:
        v.violations = dict(Counter(i.rule for i in items))
    return text, items


def judge(v: Verdict, run_dir: Path, gds: Path) -> Verdict:
    """Fill the verdict of one layout from a finished run folder and the exit
    code in v.rc (any item fails it)."""
    text, items = _read_run(run_dir, gds, v)
    n_items = sum(v.violations.values())
    if v.rc is None:
        v.fail("no exit code")
    elif v.rc != 0:
        v.fail(f"run_drc.py exited {v.rc}")
    if n_items:
        v.fail(f"{n_items} violation(s)")
    if items is not None and v.rc is not None and (v.rc == 0) != (n_items == 0):
        v.fail(f"exit code {v.rc} disagrees with {n_items} item(s) in the result database")
    if text is not None and v.rc == 0:
        _clean_exit_agrees(text, v)
    v.passed = not v.reasons
    return v


def _clean_exit_agrees(text: str, v: "Verdict") -> None:
    """Exit 0 counts only with the kit's clean line and no logged error."""
    if KIT_CLEAN not in text:
        v.fail(f"exit 0 but the run output lacks '{KIT_CLEAN}'")
    errs = [ln.strip() for ln in text.splitlines() if KIT_ERROR.search(ln)]
    if errs:
        v.fail(f"exit 0 but run_drc.py logged an error: {errs[0][:200]}")


def _recorded_rc(run_dir: Path) -> int | None:
    out = run_dir / OUT_NAME
    if out.is_file():
        codes = EXIT_RE.findall(out.read_text(errors="replace"))
        return int(codes[-1]) if len(codes) == 1 else None
    return None


def judge_folder(run_dir: Path | str, gds: Path | str, top: str) -> Verdict:
    """The verdict of a finished run folder alone, with the exit code that
    run_in_group recorded at the end of its output (none recorded: a FAIL)."""
    run_dir, gds = Path(run_dir), Path(gds)
    v = Verdict(target=str(gds), top=top, run_dir=str(run_dir))
    v.rc = _recorded_rc(run_dir)
    return judge(v, run_dir, gds)


# --- many targets in one layout ------------------------------------------------------
@dataclass
class Combined:
    """The verdict of a combined run: `run` for the run as a whole (its
    reasons make every target fail), one Verdict per target."""
    run: Verdict
    targets: dict[str, Verdict]
    wall_s: float = 0.0
    cpu_s: float = 0.0

    @property
    def passed(self) -> bool:
        return bool(self.targets) and not self.run.reasons and all(
            t.passed for t in self.targets.values())

    def lines(self) -> list[str]:
        out = [t.line() for t in self.targets.values()]
        head = "COMPLETE" if not self.run.reasons else "FAIL"
        out.append(f"run {head}: {self.run.line().split(' ', 1)[1]}")
        out.append(f"DRC gate: {'PASS' if self.passed else 'FAIL'} "
                   f"({sum(t.passed for t in self.targets.values())}/{len(self.targets)} "
                   f"targets clean; one kit run, wall {self.wall_s:.1f} s, "
                   f"CPU {self.cpu_s:.1f} s (user+sys of children))")
        return out


def combine(items: list[tuple[str, Path, str]], out: Path, top: str = COMBINED_TOP) -> None:
    """Write one layout `out` (top cell `top`) holding each (name, layout, top
    cell) of `items` flattened into a cell `name`, placed once, in a column
    GAP_UM apart. Raises ValueError with the reason when a layout does not
    check or two targets share a name."""
    import klayout.db as kdb

    names = [n for n, _, _ in items]
    if not items or len(set(names)) != len(names) or top in names:
        raise ValueError(f"target names must be unique and not {top!r}: {names}")
    ly = kdb.Layout()
    ly.dbu = DBU_UM
    topc = ly.create_cell(top)
    y = 0
    gap = round(GAP_UM / DBU_UM)
    for name, gds, src_top in items:
        why = check_layout(Path(gds), src_top)
        if why:
            raise ValueError(f"{name}: {why}")
        src = kdb.Layout()
        src.read(str(gds))
        if abs(src.dbu - DBU_UM) > 1e-12:
            raise ValueError(f"{name}: database unit {src.dbu} um, not {DBU_UM}")
        sc = src.cell(src_top)
        cell = ly.create_cell(name)
        for li in src.layer_indexes():
            cell.shapes(ly.layer(src.get_info(li))).insert(kdb.RecursiveShapeIterator(src, sc, li))
        bb = cell.bbox()
        topc.insert(kdb.CellInstArray(cell.cell_index(), kdb.Trans(-bb.left, y - bb.bottom)))
        y += bb.height() + gap
    out.parent.mkdir(parents=True, exist_ok=True)
    ly.write(str(out))


def placements(gds: Path, top: str) -> tuple[dict | None, str | None]:
    """(target name -> (box, displacement) in dbu of the top, None) read from a
    combined layout, or (None, reason) when it is not one: unreadable, shapes
    in the top itself, an instance that is not one plain displaced cell, a
    target placed twice, or two targets closer than GAP_UM."""
    import klayout.db as kdb

    why = check_layout(gds, top)
    if why:
        return None, why
    ly = kdb.Layout()
    ly.read(str(gds))
    topc = ly.cell(top)
    if any(not topc.shapes(li).is_empty() for li in ly.layer_indexes()):
        return None, f"{top} holds shapes of its own, not only targets"
    out: dict = {}
    for inst in topc.each_inst():
        name = ly.cell(inst.cell_index).name
        t = inst.cell_inst.trans
        if inst.is_regular_array() or inst.is_complex() or t.rot != 0 or t.is_mirror():
            return None, f"target {name} is not placed once, unrotated"
        if name in out:
            return None, f"target {name} is placed twice"
        sub = ly.cell(inst.cell_index)
        if sub.child_cells() != 0:
            return None, f"target {name} is not flat"
        out[name] = (inst.bbox(), (t.disp.x, t.disp.y))
    gap = round(GAP_UM / DBU_UM) - 1
    boxes = list(out.items())
    for i, (a, (ba, _)) in enumerate(boxes):
        for b, (bb, _) in boxes[i + 1:]:
            if ba.enlarged(gap, gap).overlaps(bb) or ba.enlarged(gap, gap).touches(bb):
                return None, f"targets {a} and {b} are closer than {GAP_UM} um"
    return out, None


def judge_combined(run: Verdict, run_dir: Path, gds: Path, names: list[str]) -> Combined:
    """Judge a finished combined run (exit code in run.rc) on the layout `gds`
    (top run.top), with one verdict for each of `names`."""
    run_dir, gds = Path(run_dir), Path(gds)
    text, items = _read_run(run_dir, gds, run)
    n_items = sum(run.violations.values())
    rules = set(run.violations)
    if run.rc is None:
        run.fail("no exit code")
    elif run.rc not in (0, 1):
        run.fail(f"run_drc.py exited {run.rc}")
    elif items is not None and (run.rc == 0) != (n_items == 0):
        run.fail(f"exit code {run.rc} disagrees with {n_items} item(s) in the result database")
    if text is not None and run.rc == 0:
        _clean_exit_agrees(text, run)
    if text is not None and run.rc == 1:
        if KIT_FAILED not in text:
            run.fail(f"exit 1 but the run output lacks '{KIT_FAILED}'")
        if KIT_CLEAN in text:
            run.fail(f"exit 1 but the run output says '{KIT_CLEAN}'")
        named = KIT_VIOLATED.findall(text)
        kit_rules = ({r.strip().strip("'\"") for r in named[0].split(",") if r.strip()}
                     if len(named) == 1 else None)
        if kit_rules is None:
            run.fail("exit 1 but the run output does not name the violated rules once")
        elif items is not None and kit_rules != rules:
            run.fail(f"the kit names violated rules {sorted(kit_rules)}, the items "
                     f"{sorted(rules)}")
        errs = [ln.strip() for ln in text.splitlines()
                if KIT_ERROR.search(ln) and not KIT_FAILURE_REPORT.search(ln)]
        if errs:
            run.fail(f"run_drc.py logged an error besides its failure report: {errs[0][:200]}")

    placed, why = placements(gds, run.top)
    if why:
        run.fail(f"combined layout: {why}")
        placed = {}
    extra = sorted(set(placed) - set(names))
    if extra:
        run.fail(f"combined layout holds targets the run did not ask for: {extra}")
    per: dict[str, Counter] = {n: Counter() for n in names}
    for it in items or []:
        where = _place_item(it, run.top, placed)
        if isinstance(where, str) and where in per:
            per[where][it.rule] += 1
        else:
            run.fail(where[1] if isinstance(where, tuple) else
                     f"item {it.rule} in target {where}, which the run did not ask for")
    run.reasons = list(dict.fromkeys(run.reasons))     # one line per distinct reason
    run.passed = not run.reasons
    out = {}
    for n in names:
        v = Verdict(target=str(gds), top=n, rc=run.rc, run_dir=str(run_dir),
                    violations=dict(per[n]))
        if n not in placed:
            v.fail(f"target {n} missing from the combined layout")
        if v.violations:
            v.fail(f"{sum(v.violations.values())} violation(s)")
        for r in run.reasons:
            v.fail(f"run: {r}")
        v.passed = not v.reasons
        out[n] = v
    return Combined(run=run, targets=out)


def _place_item(it: Item, top: str, placed: dict) -> str | tuple[None, str]:
    """The name of the one target whose box holds the item, or (None, reason)."""
    import klayout.db as kdb

    if it.points is None:
        return None, f"item {it.rule} in cell {it.cell!r}: no geometry could be read"
    if it.cell == top:
        dx, dy = 0, 0
    elif it.cell in placed:
        dx, dy = placed[it.cell][1]
    else:
        return None, f"item {it.rule} in cell {it.cell!r}, neither the top nor a target"
    pts = [kdb.Point(round(x / DBU_UM) + dx, round(y / DBU_UM) + dy) for x, y in it.points]
    box = kdb.Box()
    for p in pts:
        box += p
    hits = [n for n, (b, _) in placed.items() if b.contains(box.p1) and b.contains(box.p2)]
    if len(hits) != 1:
        return None, (f"item {it.rule} at {box.to_dtype(DBU_UM)} lies "
                      f"{'outside every target' if not hits else 'in several targets'}")
    if it.cell != top and hits[0] != it.cell:
        return None, f"item {it.rule} of cell {it.cell} lies in target {hits[0]}"
    return hits[0]


def judge_combined_folder(run_dir: Path | str, gds: Path | str, top: str,
                          names: list[str]) -> Combined:
    """judge_combined on a stored run folder, with its recorded exit code."""
    run_dir, gds = Path(run_dir), Path(gds)
    run = Verdict(target=str(gds), top=top, run_dir=str(run_dir), rc=_recorded_rc(run_dir))
    return judge_combined(run, run_dir, gds, names)


# --- running the kit --------------------------------------------------------------
def run_drc(gds: Path | str, top: str, run_dir: Path | str) -> Verdict:
    """Run the kit's DRC on one layout in a fresh run folder; return the verdict."""
    gds, run_dir = Path(gds).resolve(), Path(run_dir).resolve()
    v = Verdict(target=str(gds), top=top, run_dir=str(run_dir))
    t0 = time.monotonic()
    try:
        if _launch(v, gds, run_dir):
            judge(v, run_dir, gds)
        return v
    except Exception as exc:  # noqa: BLE001 - a crash of the gate is a FAIL
        return v.fail(f"gate error: {type(exc).__name__}: {exc}")
    finally:
        v.seconds = time.monotonic() - t0


def _launch(v: Verdict, gds: Path, run_dir: Path) -> bool:
    """Run the kit in a fresh run_dir; True when it ran to an exit code (in
    v.rc), False with the reason in v when it could not run or timed out."""
    if run_dir.exists():
        shutil.rmtree(run_dir)
    run_dir.mkdir(parents=True)
    exe = os.environ.get("PYTHON_EXE", "")
    if not exe or not (shutil.which(exe) or Path(exe).is_file()):
        v.fail(f"PYTHON_EXE not set or not found: {exe!r}")
        return False
    script = pdk_root() / KIT_SCRIPT
    if not script.is_file():
        v.fail(f"kit DRC script missing: {script}")
        return False
    why = check_layout(gds, v.top)
    if why:
        v.fail(why)
        return False
    cmd = [exe, str(script), f"--path={gds}", f"--topcell={v.top}",
           "--no_density", f"--density_thr={THREADS}", f"--run_dir={run_dir}"]
    try:
        v.rc = run_in_group(cmd, run_dir, run_dir / OUT_NAME, HANG_GUARD_S)
    except TimeoutError as exc:
        v.fail(f"run_drc.py {exc}")
        return False
    return True


def _children_cpu() -> float:
    r = resource.getrusage(resource.RUSAGE_CHILDREN)
    return r.ru_utime + r.ru_stime


def run_combined(items: list[tuple[str, Path, str]], work: Path | str,
                 top: str = COMBINED_TOP) -> Combined:
    """One kit run over the targets `items` (name, layout, top cell): the
    combined layout work/<top>.gds, the run folder work/run. A layout that
    does not check, a missing tool or a time-out fails every target."""
    work = Path(work).resolve()
    work.mkdir(parents=True, exist_ok=True)
    gds, run_dir = work / f"{top}.gds", work / "run"
    names = [n for n, _, _ in items]
    run = Verdict(target=str(gds), top=top, run_dir=str(run_dir))
    t0, c0 = time.monotonic(), _children_cpu()
    try:
        gds.unlink(missing_ok=True)        # never judge an older combined layout
        combine(items, gds, top)
        if _launch(run, gds, run_dir):
            res = judge_combined(run, run_dir, gds, names)
        else:
            res = _all_fail(run, names)
    except Exception as exc:  # noqa: BLE001 - a crash of the gate is a FAIL
        run.fail(f"gate error: {type(exc).__name__}: {exc}")
        res = _all_fail(run, names)
    res.wall_s, res.cpu_s = time.monotonic() - t0, _children_cpu() - c0
    for v in [run, *res.targets.values()]:
        v.seconds = res.wall_s
    return res


def _all_fail(run: Verdict, names: list[str]) -> Combined:
    run.passed = False
    out = {n: Verdict(target=run.target, top=n, rc=run.rc, run_dir=run.run_dir,
                      reasons=[f"run: {r}" for r in run.reasons]) for n in names}
    return Combined(run=run, targets=out)


# --- the build's verdict file and what it was made from --------------------------
def target_sources(name: str) -> list[Path]:
    """The sources a built target layout is made from: the two sources of each
    of its cells (with the tap), the layout step's code with every project
    module it imports, and the specification (template)."""
    if name == "iltri_array":
        cells = list(CELLS)
    elif name.endswith("_wrap"):
        cells = [name[: -len("_wrap")]]
    else:
        raise ValueError(f"not a built DRC target: {name}")
    cells += [TAP] if TAP not in cells else []
    return (fresh.cell_sources(cells) + fresh.module_sources("iltri.layout")
            + fresh.spec_sources())


sha256 = fresh.sha256


def report_dict(res: Combined, items: list[tuple[str, Path, str]], shas: dict) -> dict:
    """The verdict file: the verdicts, with the layouts they were made from
    (`shas`: name -> sha256 of each target's layout, taken before the run)."""
    gds = Path(res.run.target)
    return {
        "gate": "kit run_drc.py --no_density, one combined run",
        "gds": {"path": str(gds), "sha256": sha256(gds) if gds.is_file() else None},
        "top": res.run.top,
        "run_dir": res.run.run_dir,
        "run": {"complete": not res.run.reasons, "rc": res.run.rc,
                "reasons": res.run.reasons, "violations": res.run.violations},
        "wall_s": round(res.wall_s, 2), "cpu_s": round(res.cpu_s, 2),
        "passed": res.passed,
        "targets": {
            n: {"gds": str(Path(g).resolve()), "top": t,
                "sha256": shas.get(n),
                "passed": res.targets[n].passed,
                "violations": res.targets[n].violations,
                "reasons": res.targets[n].reasons,
                "line": res.targets[n].line()}
            for n, g, t in items},
    }


def check_report(report: Path, expected: list[tuple[Path, str]]) -> tuple[dict | None, dict]:
    """(the verdict file's data or None, problems): problems[""] lists what
    makes the whole file unusable (missing, garbled, older than a layout or
    source it was made from or than this gate, the combined layout changed);
    problems[name] what makes one expected target's verdict unusable (absent,
    made from another layout, a layout now changed, a layout older than one
    of its sources: a layout step that failed and left an old file)."""
    report = Path(report)
    probs: dict[str, list[str]] = {"": []}
    for _, n in expected:
        probs[n] = []
    if not report.is_file():
        probs[""].append(f"verdict file missing: {report} (run `python3 -m iltri.drc`)")
        return None, probs
    try:
        data = json.loads(report.read_text())
        ok = (isinstance(data, dict) and isinstance(data.get("targets"), dict)
              and isinstance(data.get("gds"), dict) and isinstance(data.get("run"), dict)
              and isinstance(data.get("passed"), bool)
              and all(isinstance(t, dict) and isinstance(t.get("passed"), bool)
                      and isinstance(t.get("reasons"), list) and isinstance(t.get("gds"), str)
                      for t in data["targets"].values()))
    except (ValueError, OSError) as exc:
        probs[""].append(f"verdict file does not parse: {exc}")
        return None, probs
    if not ok:
        probs[""].append("verdict file is not a DRC verdict (keys or types wrong)")
        return None, probs
    comb = Path(data["gds"].get("path") or "")
    if not data["gds"].get("path") or not comb.is_file():
        probs[""].append(f"combined layout {data['gds'].get('path')!r} of the verdict is not a file")
    elif sha256(comb) != data["gds"].get("sha256"):
        probs[""].append(f"combined layout {comb} changed since the verdict")
    made_from = ([comb] if comb.is_file() else []) + fresh.module_sources("iltri.drc")
    for gds, name in expected:
        made_from += [gds] + target_sources(name)
    probs[""] += fresh.older_than(report, made_from)
    names = {n for _, n in expected}
    extra = sorted(set(data["targets"]) - names)
    if extra:
        probs[""].append(f"verdict file holds targets no longer built: {extra}")
    for gds, name in expected:
        t = data["targets"].get(name)
        if t is None:
            probs[name].append(f"{name} not in the verdict file")
            continue
        if Path(t["gds"]) != Path(gds).resolve():
            probs[name].append(f"verdict made from {t['gds']}, not {gds}")
        if not Path(gds).is_file():
            probs[name].append(f"layout missing: {gds}")
            continue
        if sha256(gds) != t.get("sha256"):
            probs[name].append(f"{gds} changed since the verdict")
        probs[name] += fresh.layout_older_than_sources(gds, target_sources(name))
    return data, probs


def build_items() -> list[tuple[str, Path, str]]:
    """The build's targets as (name, layout, top cell); the name is the top."""
    return [(top, gds, top) for gds, top in targets()]


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    ap.add_argument("--gds", help="one layout instead of all targets")
    ap.add_argument("--top", help="its top cell (with --gds)")
    args = ap.parse_args(argv)
    if bool(args.gds) != bool(args.top):
        ap.error("--gds and --top go together")
    if args.gds:
        c0 = _children_cpu()
        v = run_drc(Path(args.gds), args.top, build_dir("drc", "single", args.top))
        print(v.line())
        print(f"DRC gate: {'PASS' if v.passed else 'FAIL'}; wall {v.seconds:.1f} s, "
              f"CPU {_children_cpu() - c0:.1f} s (user+sys of children)")
        return 0 if v.passed else 1
    items = build_items()
    reports = build_dir("reports")
    for f in (REPORT_JSON, REPORT_TXT):          # no old verdict survives a failed step
        (reports / f).unlink(missing_ok=True)
    shas = {n: sha256(g) for n, g, _ in items if Path(g).is_file()}
    res = run_combined(items, build_dir("drc"))
    lines = res.lines()
    print("\n".join(lines))
    (reports / REPORT_JSON).write_text(json.dumps(report_dict(res, items, shas), indent=1) + "\n")
    (reports / REPORT_TXT).write_text("\n".join(lines) + "\n")
    return 0 if res.passed else 1


if __name__ == "__main__":
    sys.exit(main())
