"""The DRC gate (Iltri specification, section 4.1): the kit's KLayout run_drc.py
with --no_density and the full rule set (main deck and the extra rules deck),
one process with one KLayout thread (`THREADS`), in a run folder of its own per
run. The cells and the routed block (section 4.7) both use `run_drc` here.

A target passes only when every one of these agree: the layout reads and holds
its top cell with shapes; run_drc.py exits 0; its output shows that both decks
ran with `THREADS` thread(s) and finished, that the whole run finished and
that the kit judged the layout clean; and its merged result database
(<gds stem>_<top>_full.lyrdb) exists, parses, names the top cell and holds
zero items. Anything else -- a missing tool, script, layout or report, an
unparsed item, a crash, a time-out -- is a FAIL with its reason. A run still
going after HANG_GUARD_S is killed with its whole process group (run_drc.py
starts KLayout as a child that would outlive it).

`python3 -m iltri.drc` checks every `<cell>_wrap` layout and the abutment array
(at most two runs at a time), prints a verdict per target, writes
build/reports/drc.txt and exits 1 on any failure.
"""
from __future__ import annotations

import argparse
import os
import re
import shutil
import sys
import time
import xml.etree.ElementTree as ET
from collections import Counter
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from .cells import CELLS
from .proc import run_in_group  # noqa: F401  (the launcher of every kit tool)
from .spec import BUILD, build_dir, kit_env, pdk_root

KIT_SCRIPT = Path("libs.tech/klayout/tech/drc/run_drc.py")
OUT_NAME = "run_drc.out"           # run_drc.py's stdout and stderr, in the run folder
# Lines run_drc.py (and the KLayout decks it starts) print when each part ends.
DECKS_DONE = (
    "KLayout DRC run for tables 'main' completed",
    "KLayout DRC run for maximum ruleSet completed",
)
RUN_DONE = "Total DRC Run time"
KIT_CLEAN = "KLayout DRC Check Passed"
KIT_ERROR = re.compile(r"\|\s*ERROR\s*\|")   # run_drc.py's log level column
THREADS_RE = re.compile(r"KLayout will use (\d+) thread", re.I)   # each deck says it
EXIT_RE = re.compile(r"^# exit code: (-?\d+)$", re.M)            # written by run_in_group
HANG_GUARD_S = 1200                # a run still going after this is killed and FAILS
MAX_PARALLEL = 2
# KLayout threads per deck, set with the kit's own option --density_thr (run_drc.py
# passes it as the `threads` switch of every deck it starts). Its default is the
# number of cores; with 8 or 2 threads the extra-rule deck (sg13g2_maximal)
# stalled or crashed now and then on the routed block on this machine, with 1
# it ran every time.
THREADS = 1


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


def parse_lyrdb(path: Path, top: str) -> tuple[dict[str, int] | None, str | None]:
    """(rule -> item count, None) from a KLayout result database, or (None,
    reason) when it is missing, does not parse, or is not this top's report."""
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
    counts: Counter = Counter()
    for it in items:
        if it.tag != "item":
            return None, f"unexpected <{it.tag}> in <items>"
        cat = (it.findtext("category") or "").strip().strip("'\"")
        if not cat:
            return None, "an item without a rule category"
        counts[cat] += 1
    return dict(counts), None


def judge(v: Verdict, run_dir: Path, gds: Path) -> Verdict:
    """Fill the verdict from a finished run folder and the exit code in v.rc."""
    out = run_dir / OUT_NAME
    text = out.read_text(errors="replace") if out.is_file() else None
    if text is None:
        v.fail(f"run output missing: {out.name}")
    else:
        for mark in DECKS_DONE + (RUN_DONE,):
            if mark not in text:
                v.fail(f"run output lacks '{mark}' (run did not finish)")
        if "Traceback (most recent call last)" in text:
            v.fail("run_drc.py raised an exception")
        threads = [int(n) for n in THREADS_RE.findall(text)]
        if len(threads) != len(DECKS_DONE) or set(threads) != {THREADS}:
            v.fail(f"decks ran with threads {threads}, not {THREADS} in each of {len(DECKS_DONE)}")
    counts, why = parse_lyrdb(run_dir / f"{gds.stem}_{v.top}_full.lyrdb", v.top)
    if why:
        v.fail(why)
    else:
        v.violations = {r: n for r, n in counts.items() if n}
    n_items = sum(v.violations.values())
    if v.rc is None:
        v.fail("no exit code")
    elif v.rc != 0:
        v.fail(f"run_drc.py exited {v.rc}")
    if n_items:
        v.fail(f"{n_items} violation(s)")
    if counts is not None and v.rc is not None and (v.rc == 0) != (n_items == 0):
        v.fail(f"exit code {v.rc} disagrees with {n_items} item(s) in the result database")
    if text is not None and v.rc == 0:
        if KIT_CLEAN not in text:
            v.fail(f"exit 0 but the run output lacks '{KIT_CLEAN}'")
        errs = [ln.strip() for ln in text.splitlines() if KIT_ERROR.search(ln)]
        if errs:
            v.fail(f"exit 0 but run_drc.py logged an error: {errs[0][:200]}")
    v.passed = not v.reasons
    return v


def judge_folder(run_dir: Path | str, gds: Path | str, top: str) -> Verdict:
    """The verdict of a finished run folder alone, with the exit code that
    run_in_group recorded at the end of its output (none recorded: a FAIL)."""
    run_dir, gds = Path(run_dir), Path(gds)
    v = Verdict(target=str(gds), top=top, run_dir=str(run_dir))
    out = run_dir / OUT_NAME
    if out.is_file():
        codes = EXIT_RE.findall(out.read_text(errors="replace"))
        v.rc = int(codes[-1]) if len(codes) == 1 else None
    return judge(v, run_dir, gds)


def run_drc(gds: Path | str, top: str, run_dir: Path | str) -> Verdict:
    """Run the kit's DRC on one layout in a fresh run folder; return the verdict."""
    gds, run_dir = Path(gds).resolve(), Path(run_dir).resolve()
    v = Verdict(target=str(gds), top=top, run_dir=str(run_dir))
    t0 = time.monotonic()
    try:
        return _run(v, gds, run_dir)
    except Exception as exc:  # noqa: BLE001 - a crash of the gate is a FAIL
        return v.fail(f"gate error: {type(exc).__name__}: {exc}")
    finally:
        v.seconds = time.monotonic() - t0


def _run(v: Verdict, gds: Path, run_dir: Path) -> Verdict:
    if run_dir.exists():
        shutil.rmtree(run_dir)
    run_dir.mkdir(parents=True)
    exe = os.environ.get("PYTHON_EXE", "")
    if not exe or not (shutil.which(exe) or Path(exe).is_file()):
        return v.fail(f"PYTHON_EXE not set or not found: {exe!r}")
    script = pdk_root() / KIT_SCRIPT
    if not script.is_file():
        return v.fail(f"kit DRC script missing: {script}")
    why = check_layout(gds, v.top)
    if why:
        return v.fail(why)
    cmd = [exe, str(script), f"--path={gds}", f"--topcell={v.top}",
           "--no_density", f"--density_thr={THREADS}", f"--run_dir={run_dir}"]
    try:
        v.rc = run_in_group(cmd, run_dir, run_dir / OUT_NAME, HANG_GUARD_S)
    except TimeoutError as exc:
        return v.fail(f"run_drc.py {exc}")
    return judge(v, run_dir, gds)


def run_all(items: list[tuple[Path, str]], run_root: Path) -> list[Verdict]:
    """Run the gate on every (layout, top), MAX_PARALLEL at a time, each in
    run_root/<top>/."""
    with ThreadPoolExecutor(max_workers=MAX_PARALLEL) as ex:
        return list(ex.map(lambda t: run_drc(t[0], t[1], run_root / t[1]), items))


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    ap.add_argument("--gds", help="one layout instead of all targets")
    ap.add_argument("--top", help="its top cell (with --gds)")
    args = ap.parse_args(argv)
    if bool(args.gds) != bool(args.top):
        ap.error("--gds and --top go together")
    items = [(Path(args.gds), args.top)] if args.gds else targets()
    verdicts = run_all(items, build_dir("drc"))
    lines = [v.line() for v in verdicts]
    ok = bool(verdicts) and all(v.passed for v in verdicts)
    lines.append(f"DRC gate: {'PASS' if ok else 'FAIL'} "
                 f"({sum(v.passed for v in verdicts)}/{len(verdicts)} targets clean)")
    print("\n".join(lines))
    if not args.gds:
        (build_dir("reports") / "drc.txt").write_text("\n".join(lines) + "\n")
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
