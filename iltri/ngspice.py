"""ngspice with the kit's models: one deck, one run folder, one thread.

Every bench in the project (characterisation, functional checks, the
independent re-simulation, DC tests) runs through `run()`, which writes the
deck beside a copy of the kit's .spiceinit, runs `ngspice -b` and returns the
named `.meas` results. A run that cannot be read fails: ngspice's exit code,
a missing or failed measurement, or an unparsed value each raise SimError.
`cell_netlist()` gives every bench the same subcircuit of a cell: its
extracted netlist.
"""
from __future__ import annotations

import math
import os
import re
import shutil
import signal
import subprocess
import threading
import time
from pathlib import Path

from .spec import cores, kit_env, pdk_root, spec


class SimError(RuntimeError):
    pass


HANG_GUARD_S = 1800        # a run still going after this is killed and fails
# ngspice processes at once in this Python process (one thread each); a step
# sets it from its --jobs (`set_slots`), so that nested pools never oversubscribe
SLOTS = threading.BoundedSemaphore(cores())
CPU_S: dict[str, float] = {}   # run folder -> CPU seconds (user + system) of its ngspice runs
_CPU_LOCK = threading.Lock()


def set_slots(n: int) -> None:
    global SLOTS
    SLOTS = threading.BoundedSemaphore(max(1, n))


def cpu_under(folder: Path) -> float:
    """CPU seconds of the ngspice runs in `folder` and below (this process)."""
    f = str(Path(folder))
    with _CPU_LOCK:
        return sum(v for k, v in CPU_S.items() if k == f or k.startswith(f + os.sep))


def _wait(p: subprocess.Popen, limit_s: float) -> tuple[int | None, float]:
    """Wait for `p` and return (exit code, its CPU seconds user + system);
    past `limit_s` its process group is killed and the code is None."""
    t0 = time.monotonic()
    nap = 0.001
    while True:
        pid, status, ru = os.wait4(p.pid, os.WNOHANG)
        if pid == p.pid:
            p.returncode = os.waitstatus_to_exitcode(status)
            return p.returncode, ru.ru_utime + ru.ru_stime
        if time.monotonic() - t0 > limit_s:
            try:
                os.killpg(p.pid, signal.SIGKILL)
            except ProcessLookupError:
                pass
            _, status, ru = os.wait4(p.pid, 0)
            p.returncode = -9
            return None, ru.ru_utime + ru.ru_stime
        time.sleep(nap)
        nap = min(nap * 2, 0.02)


def corner(name: str) -> dict:
    """A corner of the specification (section 5): model_lib, section, vdd_v, temp_c, rc."""
    corners = spec()["corners"]
    if name not in corners:
        raise KeyError(f"no corner {name!r} in the specification")
    return dict(corners[name], name=name)


def header(corner_name: str) -> str:
    """Model library, temperature and the supply parameter `vdd` of a corner."""
    c = corner(corner_name)
    return (f"* corner {corner_name}: {c['section']} {c['vdd_v']} V {c['temp_c']} C\n"
            f".lib {c['model_lib']} {c['section']}\n"
            f".temp {c['temp_c']}\n"
            f".param vdd={c['vdd_v']}\n"
            ".option reltol=1e-4\n")


_M_LINE = re.compile(r"^\s*(M\S*)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sg13_lv_[np]mos)\b(.*)$", re.I)


def cdl_to_spice(cdl: str) -> str:
    """Kit-style CDL (M lines) to an ngspice netlist: the kit's MOS models are
    subcircuits, so each M line becomes an X call with the same terminals and
    parameters. Lines other than comments, .SUBCKT/.ENDS, continuation lines
    and M lines of the kit's two devices are refused."""
    out = []
    for n, line in enumerate(cdl.splitlines(), 1):
        s = line.strip()
        if not s or s.startswith("*"):
            out.append(line)
            continue
        low = s.lower()
        if low.startswith((".subckt", ".ends", "x", "+")):
            out.append(line)
            continue
        m = _M_LINE.match(line)
        if not m:
            raise SimError(f"CDL line {n} not understood: {line!r}")
        name, d, g, s_, b, model, params = m.groups()
        out.append(f"X{name} {d} {g} {s_} {b} {model}{params}")
    return "\n".join(out) + "\n"


_MEAS = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)")


def run(deck: str, run_dir: Path, measures: list[str], name: str = "bench",
        allow_missing: bool = False) -> dict:
    """Run one deck in `run_dir` (its own folder) and return {measure: value}.

    `deck` is a whole netlist ending in `.end`; `measures` are the `.meas`
    names that must all come back as finite numbers. With `allow_missing`, a
    measurement that ngspice reports as failed is left out of the result (the
    caller decides what it means); a value that does not parse, or is not
    finite, fails all the same."""
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    if shutil.which("ngspice") is None:
        raise SimError("ngspice not found on PATH")
    init = pdk_root() / "libs.tech" / "ngspice" / ".spiceinit"
    if not init.is_file():
        raise SimError(f"kit .spiceinit not found: {init}")
    (run_dir / ".spiceinit").write_text(init.read_text() + "\nset num_threads=1\n")
    cir = run_dir / f"{name}.cir"
    cir.write_text(deck)
    out_p, err_p = run_dir / f"{name}.stdout", run_dir / f"{name}.stderr"
    with SLOTS, open(out_p, "w") as fo, open(err_p, "w") as fe:
        p = subprocess.Popen(["ngspice", "-b", cir.name], cwd=run_dir, env=kit_env(),
                             stdout=fo, stderr=fe, start_new_session=True)
        rc, cpu = _wait(p, HANG_GUARD_S)
    stdout, stderr = out_p.read_text(errors="replace"), err_p.read_text(errors="replace")
    out_p.unlink()
    err_p.unlink()
    (run_dir / f"{name}.out").write_text(stdout + "\n--- stderr ---\n" + stderr)
    with _CPU_LOCK:
        CPU_S[str(run_dir)] = CPU_S.get(str(run_dir), 0.0) + cpu
    if rc is None:
        raise SimError(f"ngspice still running after {HANG_GUARD_S} s in {run_dir}: killed")
    if rc != 0:
        raise SimError(f"ngspice exit {rc} in {run_dir}: {stderr.strip()[-400:]}")
    proc = subprocess.CompletedProcess([], rc, stdout, stderr)
    found: dict[str, float] = {}
    failed = []
    for line in proc.stdout.splitlines():
        m = _MEAS.match(line)
        if not m:
            continue
        key = m.group(1).lower()
        wanted = [w for w in measures if w.lower() == key]
        if not wanted:
            continue
        try:
            v = float(m.group(2))
        except ValueError:
            v = math.nan
        if not math.isfinite(v):
            failed.append(f"{wanted[0]}={m.group(2)}")
        else:
            found[wanted[0]] = v
    missing = [w for w in measures if w not in found]
    if allow_missing:
        missing = [w for w in missing if re.search(rf"^\s*\.?meas\w*\s+\w+\s+{re.escape(w)}\s.*failed",
                                                   proc.stdout + proc.stderr, re.I | re.M) is None]
    if failed or missing:
        raise SimError(f"measurements failed {failed} or missing {missing} in {run_dir}")
    return found


def cell_netlist(cell: str, corner_name: str) -> tuple[str, str]:
    """The subcircuit every bench of a cell simulates, and a line saying which
    it is: the extracted netlist (iltri/extract.py) at the corner's RC corner.
    There is no fallback: a cell that cannot be extracted cannot be simulated."""
    from . import extract
    rc = corner(corner_name)["rc"]
    path = Path(extract.extracted_netlist(cell, rc))
    return path.read_text(), (f"extracted netlist (Magic, C only, RC corner {rc}), "
                              f"pre_layout={extract.PRE_LAYOUT}")
