"""Wall and CPU time of each build step (issue "CI that fits two cores").

`scripts/timed STEP -- COMMAND ...` runs COMMAND, prints its wall time and the
CPU time (user + system) of the command and every process it waited for
(resource.getrusage(RUSAGE_CHILDREN): a process that is not waited for by
its parent, such as a daemon left running, is not counted), appends one row
to the step table and exits with the command's exit code (128 + N when
signal N ended it). The table is build/reports/steps.tsv (under
$ILTRI_BUILD when set; $ILTRI_STEPS names another file):

    # step<TAB>exit<TAB>wall_s<TAB>user_s<TAB>sys_s
    gds<TAB>0<TAB>12.345<TAB>10.100<TAB>1.200

`scripts/timed --table` prints the table and its totals; `--require STEP ...`
also fails unless each named step is in the table with exit 0. A row that
does not read (wrong field count, a time that is not a finite number >= 0,
an exit that is not an integer) makes the reader raise: a garbled table is
never printed as if it were whole.

Standard library only: the wrapper runs with the machine's python3, before
and without the project's environments."""
from __future__ import annotations

import fcntl
import math
import os
import re
import resource
import signal
import subprocess
import sys
import time
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
HEADER = "# step\texit\twall_s\tuser_s\tsys_s"


def table_path() -> Path:
    if os.environ.get("ILTRI_STEPS"):
        return Path(os.environ["ILTRI_STEPS"])
    build = Path(os.environ.get("ILTRI_BUILD", ROOT / "build"))
    return build / "reports" / "steps.tsv"


@dataclass
class Row:
    step: str
    exit: int
    wall_s: float
    user_s: float
    sys_s: float

    @property
    def cpu_s(self) -> float:
        return self.user_s + self.sys_s


_STEP = re.compile(r"[A-Za-z0-9][A-Za-z0-9_.-]*")
# a row exactly as format_row writes it: name, exit code, three times with 3 decimals
_ROW = re.compile(r"([A-Za-z0-9][A-Za-z0-9_.-]*)\t(0|[1-9][0-9]*)\t(\d+\.\d{3})\t(\d+\.\d{3})\t(\d+\.\d{3})")


def format_row(r: Row) -> str:
    if not _STEP.fullmatch(r.step or ""):
        raise ValueError(f"step name not writable: {r.step!r}")
    for v in (r.wall_s, r.user_s, r.sys_s):
        if not (math.isfinite(v) and v >= 0):
            raise ValueError(f"{r.step}: time not a finite number >= 0: {v!r}")
    return f"{r.step}\t{int(r.exit)}\t{r.wall_s:.3f}\t{r.user_s:.3f}\t{r.sys_s:.3f}"


def append(r: Row, path: Path | None = None) -> None:
    path = Path(path or table_path())
    path.parent.mkdir(parents=True, exist_ok=True)
    line = format_row(r) + "\n"
    # steps that end together (make -j) append under one lock, so that the
    # header is written once and rows never interleave
    with open(path, "a") as fh:
        fcntl.flock(fh, fcntl.LOCK_EX)
        try:
            if fh.tell() == 0:
                line = HEADER + "\n" + line
            fh.write(line)
            fh.flush()
        finally:
            fcntl.flock(fh, fcntl.LOCK_UN)


def parse_row(line: str, where: str = "") -> Row:
    """A row as format_row writes it (anything else is garbled: the table is
    only ever written by format_row)."""
    m = _ROW.fullmatch(line.rstrip("\n"))
    if not m:
        raise ValueError(f"{where}garbled row (want: step, exit, three times with 3 decimals, "
                         f"tab-separated): {line!r}")
    return Row(m.group(1), int(m.group(2)), *(float(m.group(k)) for k in (3, 4, 5)))


def read(path: Path | None = None) -> list[Row]:
    """Every row of the table; raises FileNotFoundError without a table and
    ValueError on a garbled row or a missing header."""
    path = Path(path or table_path())
    lines = path.read_text().splitlines()
    if not lines or lines[0] != HEADER:
        raise ValueError(f"{path}: no header line {HEADER!r}")
    return [parse_row(ln, f"{path}:{k}: ") for k, ln in enumerate(lines[1:], 2)]


def render(rows: list[Row]) -> str:
    out = [f"{'step':12s} {'exit':>4s} {'wall s':>9s} {'user s':>9s} {'sys s':>8s} "
           f"{'cpu s':>9s} {'cpu/wall':>8s}"]
    for r in rows:
        ratio = f"{r.cpu_s / r.wall_s:8.2f}" if r.wall_s > 0 else f"{'-':>8s}"
        out.append(f"{r.step:12s} {r.exit:4d} {r.wall_s:9.1f} {r.user_s:9.1f} {r.sys_s:8.1f} "
                   f"{r.cpu_s:9.1f} {ratio}")
    wall = sum(r.wall_s for r in rows)
    cpu = sum(r.cpu_s for r in rows)
    failed = [r.step for r in rows if r.exit != 0]
    out.append(f"{'total':12s} {'':4s} {wall:9.1f} {sum(r.user_s for r in rows):9.1f} "
               f"{sum(r.sys_s for r in rows):8.1f} {cpu:9.1f} "
               + (f"{cpu / wall:8.2f}" if wall > 0 else f"{'-':>8s}"))
    out.append(f"{len(rows)} steps; " + (f"failed: {', '.join(failed)}" if failed else "none failed"))
    return "\n".join(out)


class _Terminated(Exception):
    pass


def run(step: str, cmd: list[str], path: Path | None = None) -> int:
    """Run `cmd`, append its row, return its exit code (128 + N for signal N).
    SIGTERM or SIGINT to the wrapper ends the command and still writes the
    row (exit 143 or 130), so that a step cut short is shown."""
    if not cmd:
        raise ValueError("no command to run")
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    t0 = time.monotonic()
    code = 127

    def _terminated(signum, frame):
        raise _Terminated()
    old = signal.signal(signal.SIGTERM, _terminated)
    try:
        code = subprocess.call(cmd)        # kills the command on an exception
        code = 128 - code if code < 0 else code
    except FileNotFoundError as e:
        print(f"timed: {step}: {e}", file=sys.stderr)
    except KeyboardInterrupt:
        code = 128 + signal.SIGINT
    except _Terminated:
        code = 128 + signal.SIGTERM
    finally:
        signal.signal(signal.SIGTERM, old)
        wall = time.monotonic() - t0
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        r = Row(step, code, wall, max(0.0, after.ru_utime - before.ru_utime),
                max(0.0, after.ru_stime - before.ru_stime))
        append(r, path)
        print(f"[timed] {step}: wall {r.wall_s:.1f} s, cpu {r.cpu_s:.1f} s "
              f"(user {r.user_s:.1f}, sys {r.sys_s:.1f}), exit {code}", file=sys.stderr, flush=True)
    return code


def main(argv: list[str]) -> int:
    usage = ("usage: scripts/timed STEP -- COMMAND ... | scripts/timed --table "
             "[--require STEP ...]")
    if argv[:1] == ["--table"]:
        req = argv[2:] if argv[1:2] == ["--require"] else None
        if (argv[1:] and req is None) or req == []:
            print(usage, file=sys.stderr)
            return 2
        try:
            rows = read()
        except (OSError, ValueError) as e:
            print(f"timed: step table not readable: {e}", file=sys.stderr)
            return 1
        print(render(rows))
        if req:
            last = {r.step: r for r in rows}          # a step run twice: its last row counts
            ok = {s for s, r in last.items() if r.exit == 0}
            missing = [s for s in req if s not in ok]
            if missing:
                print(f"timed: steps not run or not passed: {', '.join(missing)}", file=sys.stderr)
                return 1
        return 0
    if len(argv) < 3 or argv[1] != "--":
        print(usage, file=sys.stderr)
        return 2
    return run(argv[0], argv[2:])


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
