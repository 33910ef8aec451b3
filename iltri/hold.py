"""Hold check of the dynamic cells and their charge-sharing case (Iltri
specification, section 4.3; values `dynamic` of the specification).

Which cells. Every cell of `iltri.cells.CELLS` whose module has FUNCTION_OF
(a DR-SLG gate, `iltri.slg`): its INPUTS, FUNCTION_OF and PORTS are all the
check reads of it. Each runs on its extracted netlist (`ngspice.cell_netlist`)
at the corner `dynamic.corner`; there is no other netlist.

Benches. Every input (each rail, PC, EV) is an ideal PWL source with EDGE_NS
edges; nothing is connected to QT, QF, XT or XF (no completion-detector load:
the least capacitance the dynamic nodes can have, so the fastest leakage drift
and the deepest charge sharing). Every run is one ngspice process (one thread,
`ngspice.run`) with a fixed time axis and an explicit largest time step.

1. Hold, one run per valid code (`hold_deck`): precharge, isolate, the code
   arrives, evaluate, isolate, then the inputs go back to spacer and the
   evaluated state is held in isolate for `dynamic.isolate_hold_us` (window
   `evaluated_isolate`, from the start of the inputs' return to spacer); a
   precharge, then isolate held as long (window `precharged_isolate`, from
   the rise of PC); a precharge, isolate for PRE_EV_NS, then evaluate with
   the inputs at spacer held as long (window `precharged_evaluate`, from the
   rise of EV). Each precharged state starts from a precharge of its own. In
   each window the lowest and the highest level of XT and XF are measured
   over the whole window (ngspice MIN and MAX over every time point, not the
   level at its end). A node that should hold 1 (both nodes when precharged,
   the node of the other rail when evaluated) passes when its lowest level is
   above (1 - level_frac) x VDD; the node that evaluated to 0 passes when its
   highest level is below level_frac x VDD (`judge_hold`). The time axis of
   the hold runs: `.tran HOLD_TSTEP_US stop 0 HOLD_TMAX_US` with gear
   integration, every edge a PWL breakpoint. In a comparison run of
   2026-12-17 on the landed iltri_slg_and2_x1 (code A=1 B=1, whose low node
   drifts across VDD/2 after about 11 us), trapezoidal integration at a 2 us
   TMAX showed a false swing of the high node down to -0.18 V during that
   drift; gear at 2 us gave the evaluated state's figures of trapezoidal
   at 0.05 us within 1.3 mV, in under a tenth of its CPU time.

2. Charge sharing (`share_deck`, one run per previous code): for every
   previous code, next code and order in which the next code's inputs arrive
   (every permutation of INPUTS), one case: first every rail of every input
   high in evaluate (every pull-down path conducts, so every node of the
   stack is discharged before the history starts, the lowest they can be);
   back to spacer, precharge; the previous code evaluated (it charges what it
   connects to the node that stays high and discharges its path); back to
   spacer, precharge, isolate; the next code's inputs arrive one at a time in
   isolate (ARRIVE_NS apart), then evaluate. From the first arrival to the end
   of evaluate, the lowest level of each dynamic node while it should be 1
   (the node that stays high: the whole window; the node that evaluates: up
   to the rise of EV) is its lowest 1 in that case. The worst case per node
   is the one with the least lowest 1 (`worst_share`). It passes when it is
   above the node's functional threshold (`judge_share`); beside it the
   report gives it against (1 - level_frac) x VDD, as information only. Each
   case must also evaluate: the node of the next code's rail ends below
   level_frac x VDD at the end of evaluate, else the case fails. Time axis:
   `.tran SHARE_TSTEP_NS stop 0 SHARE_TMAX_NS` (trapezoidal); in the same
   comparison run every lowest 1 of the landed cell after code A=0 B=0 at a
   0.05 ns TMAX was within 2 mV of the one at 0.01 ns.

3. Functional threshold (`threshold_deck`): the level of a dynamic node at
   which the cell's own output inverter puts its output at VDD/2 (XT for QT,
   XF for QF): a DC sweep of a source on the XT pin of the extracted netlist
   (XF follows it through a unit voltage-controlled source) at the same
   corner, in isolate with the inputs at spacer, THR_STEP_MV steps. Below it
   the output reads the node as 0; in a cell with the full keeper of
   iltri_slg_and2_x1 that output also turns on the NMOS pair that holds the
   node low.

A cell passes when every run completed, every hold figure of every code,
state and node is within its limit, and every node's worst lowest 1 is above
its threshold. Anything that cannot run or be read fails (a missing netlist,
ngspice's exit code, a missing or non-finite measurement, a warning or error
line in ngspice's output, such as a PWL source whose time points do not
increase).

CLI: `python3 -m iltri.hold [--jobs N] [cell ...]` writes
build/reports/hold.json (every figure) and hold.txt, prints the text and
exits 1 unless every cell passes. `check_report` reads the JSON file and
judges it again from its figures; it fails when the file is missing,
garbled, short of a dynamic cell, or older than any of its sources
(`report_sources`: this step's modules, the cells' sources, the
specification's values and the extracted netlists).
"""
from __future__ import annotations

import argparse
import hashlib
import json
import math
import os
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from itertools import permutations
from pathlib import Path

from . import extract as pex
from . import fresh, slg
from .cells import CELLS, cell_module
from .ngspice import SimError, cell_netlist, corner, cpu_under, header, run, set_slots
from .spec import BUILD, build_dir, cores, spec

STATES = ("evaluated_isolate", "precharged_isolate", "precharged_evaluate")
NODES = ("XT", "XF")
OUTPUT_OF = {"XT": "QT", "XF": "QF"}
EDGE_NS = 0.05            # every input edge
PHASE_NS = 2.0            # short phases of the hold runs (precharge, isolate, arrival)
EVAL_NS = 5.0             # evaluate of the hold runs, before the inputs go back
PRE_EV_NS = 1.0           # isolate between the precharge and the evaluate hold
HOLD_TSTEP_US = 0.1       # .tran TSTEP of the hold runs
HOLD_TMAX_US = 2.0        # .tran TMAX of the hold runs (the largest time step)
HOLD_METHOD = "gear"      # integration of the hold runs (see the module's docstring)
SHARE = {"pre": 1.0, "step": 0.5, "eval": 2.0}   # charge-sharing case phases (ns)
ARRIVE_NS = 1.0           # between two arrivals of the next code's inputs
SHARE_TSTEP_NS = 0.01     # .tran TSTEP of the charge-sharing runs
SHARE_TMAX_NS = 0.05      # .tran TMAX of the charge-sharing runs
THR_STEP_MV = 0.5         # DC sweep step of the threshold run
LOAD = ("none: nothing on QT, QF, XT or XF (no completion-detector load, the least "
        "capacitance on the dynamic nodes)")
DRIVE = f"ideal PWL sources on every input, {EDGE_NS * 1000:.0f} ps edges"


class HoldError(RuntimeError):
    pass


def params() -> dict:
    """The specification's `dynamic` values and the corner's supply."""
    d = spec()["dynamic"]
    c = corner(d["corner"])
    return {"corner": d["corner"], "hold_us": float(d["isolate_hold_us"]),
            "level_frac": float(d["level_frac"]), "vdd": float(c["vdd_v"]), "rc": c["rc"]}


def dynamic_cells(cells=None) -> list[str]:
    """The cells the check takes: the DR-SLG gates (`slg.gates`, every cell
    whose module has FUNCTION_OF)."""
    return slg.gates(cells)


def code_key(code: dict) -> str:
    return " ".join(f"{i}={v}" for i, v in code.items())


def low_node(code: dict, fn) -> str:
    """The dynamic node that a valid code discharges in evaluate."""
    return "XT" if fn(code) else "XF"


def should(state: str, node: str, code: dict, fn) -> int:
    """The level a dynamic node must hold in a hold window."""
    return 0 if state == "evaluated_isolate" and node == low_node(code, fn) else 1


def limits(vdd: float, frac: float) -> tuple[float, float]:
    """(least level of a 1, greatest level of a 0) of the hold check."""
    return (1.0 - frac) * vdd, frac * vdd


# ---------------------------------------------------------------- time axis
class Axis:
    """Input levels (0/1) of every pin over time: phases one after the other,
    each changing some pins at its start (EDGE_NS ramps)."""

    def __init__(self, pins: list[str], start: dict):
        self.pins = list(pins)
        self.t = 0.0                       # seconds
        self.cur = {p: start[p] for p in pins}
        self.pts = {p: [(0.0, start[p])] for p in pins}

    def phase(self, seconds: float, **changes) -> tuple[float, float]:
        t0 = self.t
        for p, v in changes.items():
            if p not in self.cur:
                raise HoldError(f"no pin {p}")
            if self.cur[p] != v:
                self.pts[p] += [(t0, self.cur[p]), (t0 + EDGE_NS * 1e-9, v)]
                self.cur[p] = v
        self.t = t0 + seconds
        return t0, self.t

    def sources(self, vdd: float) -> list[str]:
        out = []
        for p in self.pins:
            pts = " ".join(f"{t:.12e} {v * vdd:.4g}" for t, v in self.pts[p])
            out.append(f"V_{p} {p} 0 PWL({pts})")
        return out


def _deck_head(cell: str, title: str, netlist: Path, ports: list[str]) -> list[str]:
    p = params()
    return [f"* {cell}: {title}", header(p["corner"]), f".include {Path(netlist).resolve()}",
            f"Vdd VDD 0 {p['vdd']}", "Vss VSS 0 0", f"Xdut {' '.join(ports)} {cell}"]


def hold_deck(cell: str, code: dict, netlist: Path, inputs, ports, fn) -> tuple[str, list[str], dict]:
    """The hold run of one code: (deck, measure names, {(state, node,
    'min'|'max'): name, "leave": name}). The measure "leave" (the time at
    which the evaluated low node first rises past level_frac x VDD in its
    window) is information, and is absent when the node never does; it is
    not among the measure names that must come back."""
    p = params()
    ns, us = 1e-9, 1e-6
    hold = p["hold_us"] * us
    sp = slg.spacer(inputs)
    ax = Axis(slg.rails(inputs) + ["PC", "EV"], dict(sp, PC=0, EV=0))
    ax.phase(PHASE_NS * ns)                              # precharge, spacer
    ax.phase(PHASE_NS * ns, PC=1)                        # isolate
    ax.phase(PHASE_NS * ns, **slg.levels(code))          # the code arrives
    ax.phase(EVAL_NS * ns, EV=1)                         # evaluate
    ax.phase(PHASE_NS * ns, EV=0)                        # isolate
    win = {"evaluated_isolate": ax.phase(hold, **sp)}    # inputs back to spacer: hold
    ax.phase(PHASE_NS * ns, PC=0)                        # precharge
    win["precharged_isolate"] = ax.phase(hold, PC=1)     # isolate: hold
    ax.phase(PHASE_NS * ns, PC=0)                        # precharge
    ax.phase(PRE_EV_NS * ns, PC=1)                       # isolate
    win["precharged_evaluate"] = ax.phase(hold, EV=1)    # evaluate, spacer: hold
    lines = _deck_head(cell, f"hold of code {code_key(code)}, corner {p['corner']}", netlist, ports)
    lines += ax.sources(p["vdd"])
    names, meas = {}, []
    for k, st in enumerate(STATES):
        t0, t1 = win[st]
        for node in NODES:
            for fn_ in ("min", "max"):
                m = f"w{k}_{node}_{fn_}".lower()
                names[(st, node, fn_)] = m
                meas.append(m)
                lines.append(f".meas tran {m} {fn_.upper()} v({node}) from={t0:.12e} to={t1:.12e}")
    t0, t1 = win["evaluated_isolate"]
    low = low_node(code, fn)
    names["leave"], names["leave_from"] = "w0_leave", t0
    lines.append(f".meas tran w0_leave WHEN v({low})={p['level_frac'] * p['vdd']:.6g} RISE=1 "
                 f"FROM={t0:.12e} TO={t1:.12e}")
    lines += [f".option method={HOLD_METHOD}",
              f".tran {HOLD_TSTEP_US}u {ax.t:.12e} 0 {HOLD_TMAX_US}u", ".end"]
    return "\n".join(lines) + "\n", meas, names


def share_cases(inputs) -> list[tuple[dict, dict, tuple]]:
    """Every (previous code, next code, arrival order)."""
    cs = slg.codes(inputs)
    return [(a, b, o) for a in cs for b in cs for o in permutations(inputs)]


def share_deck(cell: str, prev: dict, netlist: Path, inputs, ports, fn):
    """The charge-sharing run of one previous code: every next code and
    arrival order after it, one case after the other (each starts by
    discharging the whole stack). Returns (deck, measure names, cases), each
    case {"next", "order", "lo": {node: name}, "end": name}."""
    p = params()
    ns = 1e-9
    sp = slg.spacer(inputs)
    every = {r: 1 for r in slg.rails(inputs)}
    ax = Axis(slg.rails(inputs) + ["PC", "EV"], dict(sp, PC=0, EV=0))
    pre, step, ev = (SHARE[k] * ns for k in ("pre", "step", "eval"))
    cases, meas, lines = [], [], []
    for k, (nxt, order) in enumerate((b, o) for b in slg.codes(inputs) for o in permutations(inputs)):
        ax.phase(pre, PC=0, EV=0, **sp)                  # precharge, spacer
        ax.phase(step, PC=1)                             # isolate
        ax.phase(step, **every)                          # every rail high
        ax.phase(ev, EV=1)                               # evaluate: the stack discharged
        ax.phase(step, EV=0)                             # isolate
        ax.phase(step, **sp)                             # spacer
        ax.phase(pre, PC=0)                              # precharge
        ax.phase(step, PC=1)                             # isolate
        ax.phase(step, **slg.levels(prev))               # previous code arrives
        ax.phase(ev, EV=1)                               # evaluate the previous code
        ax.phase(step, EV=0)                             # isolate
        ax.phase(step, **sp)                             # spacer
        ax.phase(pre, PC=0)                              # precharge
        ax.phase(step, PC=1)                             # isolate
        t_first = ax.t
        for i in order:                                  # next code, one input at a time
            ax.phase(ARRIVE_NS * ns, **slg.levels({i: nxt[i]}))
        t_ev, t_end = ax.phase(ev, EV=1)                 # evaluate the next code
        low = low_node(nxt, fn)
        case = {"next": nxt, "order": order, "lo": {}, "end": f"c{k}_end"}
        for node in NODES:
            m = f"c{k}_{node}_lo".lower()
            case["lo"][node] = m
            t1 = t_ev if node == low else t_end
            lines.append(f".meas tran {m} MIN v({node}) from={t_first:.12e} to={t1:.12e}")
            meas.append(m)
        lines.append(f".meas tran {case['end']} FIND v({low}) AT={t_end:.12e}")
        meas.append(case["end"])
        cases.append(case)
    ax.phase(step, EV=0)
    head = _deck_head(cell, f"charge sharing after code {code_key(prev)}, corner {p['corner']}",
                      netlist, ports)
    body = head + ax.sources(p["vdd"]) + lines
    body += [f".tran {SHARE_TSTEP_NS}n {ax.t:.12e} 0 {SHARE_TMAX_NS}n", ".end"]
    return "\n".join(body) + "\n", meas, cases


def threshold_deck(cell: str, netlist: Path, inputs, ports) -> tuple[str, list[str]]:
    """DC sweep of XT (XF follows) in isolate with spacer inputs; the level at
    which each output crosses VDD/2."""
    p = params()
    vdd = p["vdd"]
    lines = [f"* {cell}: functional threshold of the dynamic nodes, corner {p['corner']}",
             header(p["corner"]), f".include {Path(netlist).resolve()}",
             f"Vdd VDD 0 {vdd}", "Vss VSS 0 0", f"Vpc PC 0 {vdd}", "Vev EV 0 0"]
    lines += [f"V_{r} {r} 0 0" for r in slg.rails(inputs)]
    lines += ["Vxt XT 0 0", "Exf XF 0 XT 0 1", f"Xdut {' '.join(ports)} {cell}",
              f".dc Vxt 0 {vdd} {THR_STEP_MV / 1000}"]
    meas = []
    for node in NODES:
        m = f"thr_{node}".lower()
        lines.append(f".meas dc {m} WHEN v({OUTPUT_OF[node]})={vdd / 2:.6g} FALL=1")
        meas.append(m)
    return "\n".join(lines + [".end"]) + "\n", meas


def _run(deck: str, run_dir: Path, meas: list[str], name: str, optional=()) -> dict:
    """`ngspice.run` of `meas` (each must come back as a number). Each name
    of `optional` is read from ngspice's output as a number, or left out
    when ngspice reports that measurement failed (its two lines saying so
    are then the only error lines allowed); any other warning or error line
    in ngspice's output fails, and so does an optional measurement that is
    neither."""
    vals = run(deck, run_dir, list(meas), name=name)
    text = (Path(run_dir) / f"{name}.out").read_text(errors="replace")
    allowed = []
    for m in optional:
        got = re.search(rf"^\s*{re.escape(m)}\s*=\s*(\S+)", text, re.M | re.I)
        failed = [ln for ln in text.splitlines()
                  if re.search(rf"(^\s*Error: measure\s+{re.escape(m)}\s)|"
                               rf"(^\s*\.meas\w*\s+\w+\s+{re.escape(m)}\s.*failed!?\s*$)", ln, re.I)]
        if got and not failed:
            try:
                v = float(got.group(1))
            except ValueError:
                v = math.nan
            if not math.isfinite(v):
                raise SimError(f"measurement {m}={got.group(1)} in {run_dir}")
            vals[m] = v
        elif failed and not got:
            allowed += failed
        else:
            raise SimError(f"measurement {m} neither read nor reported failed in {run_dir}")
    bad = [ln.strip() for ln in text.splitlines()
           if re.search(r"warning|error", ln, re.I) and ln not in allowed]
    if bad:
        raise SimError(f"ngspice warned in {run_dir}: {bad[:3]}")
    return vals


# ---------------------------------------------------------------- judges
def _finite(x) -> bool:
    return isinstance(x, (int, float)) and not isinstance(x, bool) and math.isfinite(x)


def judged(fig: dict, want: int) -> float:
    """The figure a hold window is judged on: the lowest level of a node that
    should be 1, the highest of a node that should be 0."""
    return fig["min"] if want == 1 else fig["max"]


def judge_hold(records: list[dict], inputs, fn, vdd: float, frac: float) -> list[str]:
    """Problems of a cell's hold figures: every (code, state, node) must have
    exactly one record with finite `min` <= `max`, and its judged figure
    within the limit (a 1 above (1 - frac) VDD, a 0 below frac VDD)."""
    hi_min, lo_max = limits(vdd, frac)
    seen: dict = {}
    problems = []
    for r in records:
        k = (r.get("code"), r.get("state"), r.get("node"))
        if k in seen:
            problems.append(f"hold {k}: two records")
        seen[k] = r
    want_keys = set()
    for c in slg.codes(inputs):
        for st in STATES:
            for node in NODES:
                k = (code_key(c), st, node)
                want_keys.add(k)
                w = should(st, node, c, fn)
                r = seen.get(k)
                if r is None:
                    problems.append(f"hold {code_key(c)} {st} {node}: no figure")
                    continue
                if r.get("should") != w:
                    problems.append(f"hold {code_key(c)} {st} {node}: should {r.get('should')!r}, "
                                    f"expected {w}")
                lo, hi = r.get("min"), r.get("max")
                if not (_finite(lo) and _finite(hi)):
                    problems.append(f"hold {code_key(c)} {st} {node}: figure not a number "
                                    f"(min {lo!r}, max {hi!r})")
                    continue
                if lo > hi:
                    problems.append(f"hold {code_key(c)} {st} {node}: min {lo} above max {hi}")
                    continue
                v = judged(r, w)
                if w == 1 and not v > hi_min:
                    problems.append(f"hold {code_key(c)} {st} {node}: lowest level {v:.4f} V "
                                    f"not above {hi_min:.4f} V ((1 - {frac}) x VDD)")
                if w == 0 and not v < lo_max:
                    problems.append(f"hold {code_key(c)} {st} {node}: highest level {v:.4f} V "
                                    f"not below {lo_max:.4f} V ({frac} x VDD)")
    for k in sorted(set(seen) - want_keys, key=str):
        problems.append(f"hold {k}: not a code, state and node of the cell")
    return problems


def worst_hold(records: list[dict], state: str, node: str, want: int) -> dict | None:
    """The worst record of one state and node over the codes: the least
    lowest level of a 1, the greatest highest level of a 0."""
    rs = [r for r in records if r["state"] == state and r["node"] == node and r["should"] == want]
    if not rs:
        return None
    return min(rs, key=lambda r: r["min"]) if want == 1 else max(rs, key=lambda r: r["max"])


def worst_share(cases: list[dict], node: str) -> dict | None:
    """The case with the least lowest 1 of `node`."""
    rs = [c for c in cases if _finite(c.get("lowest_1", {}).get(node))]
    return min(rs, key=lambda c: c["lowest_1"][node]) if rs else None


def judge_share(cases: list[dict], threshold: dict, inputs, fn, vdd: float,
                frac: float) -> list[str]:
    """Problems of a cell's charge-sharing figures: every (previous, next,
    order) case present once, each lowest 1 a number, each case evaluated
    (its node below frac VDD at the end of evaluate), each node's threshold
    a number inside (0, VDD), and each node's worst lowest 1 above its
    threshold."""
    problems = []
    lo_max = frac * vdd
    want = {(code_key(a), code_key(b), ",".join(o)) for a, b, o in share_cases(inputs)}
    got: dict = {}
    for c in cases:
        k = (c.get("prev"), c.get("next"), c.get("order"))
        if k in got:
            problems.append(f"charge sharing {k}: two records")
        got[k] = c
    for k in sorted(want - set(got)):
        problems.append(f"charge sharing prev {k[0]} next {k[1]} order {k[2]}: no figure")
    for k in sorted(set(got) - want, key=str):
        problems.append(f"charge sharing {k}: not a case of the cell")
    for k, c in got.items():
        lo = c.get("lowest_1", {})
        for node in NODES:
            if not _finite(lo.get(node)):
                problems.append(f"charge sharing {k}: lowest 1 of {node} not a number ({lo.get(node)!r})")
        e = c.get("end_level")
        if not _finite(e) or not e < lo_max:
            problems.append(f"charge sharing prev {k[0]} next {k[1]} order {k[2]}: node "
                            f"{c.get('low_node')} at the end of evaluate {e!r} V, not below "
                            f"{lo_max:.4f} V (did not evaluate)")
    for node in NODES:
        thr = threshold.get(node) if isinstance(threshold, dict) else None
        if not _finite(thr) or not 0.0 < thr < vdd:
            problems.append(f"threshold of {node}: {thr!r} not a level inside (0, VDD)")
            continue
        w = worst_share(cases, node)
        if w is None:
            problems.append(f"charge sharing {node}: no lowest 1")
            continue
        v = w["lowest_1"][node]
        if not v > thr:
            problems.append(f"charge sharing {node}: lowest 1 {v:.4f} V not above the functional "
                            f"threshold {thr:.4f} V (prev {w['prev']}, next {w['next']}, "
                            f"order {w['order']})")
    return problems


# ---------------------------------------------------------------- one cell
def _run_root(cell: str) -> Path:
    worker = os.environ.get("PYTEST_XDIST_WORKER")
    return build_dir("hold", worker, cell) if worker else build_dir("hold", cell)


def check_cell(cell: str, netlist: Path | None = None, run_root: Path | None = None,
               jobs: int | None = None) -> dict:
    """The hold check and the charge-sharing case of one dynamic cell on
    `netlist` (default: its extracted netlist at the corner's RC corner).
    Returns the cell's verdict record (see the module's docstring); never
    raises on a run that fails: that is a FAIL with its reason."""
    t0 = time.monotonic()
    p = params()
    root = Path(run_root) if run_root else _run_root(cell)
    rec = {"cell": cell, "ok": False, "hold": [], "share": [], "threshold": {},
           "problems": []}
    try:
        m = cell_module(cell)
        inputs, fn = list(m.INPUTS), m.FUNCTION_OF
        ports = [n for n, _ in m.PORTS]
        if ports != [n for n, _ in slg.ports(inputs)]:
            raise HoldError(f"{cell}: PORTS are not those of a DR-SLG gate of inputs {inputs}")
        root.mkdir(parents=True, exist_ok=True)
        if netlist is None:
            text, what = cell_netlist(cell, p["corner"])
        else:
            netlist = Path(netlist)
            if not netlist.is_file():
                raise SimError(f"netlist not found: {netlist}")
            text, what = netlist.read_text(), f"netlist {netlist}"
        net = root / f"{cell}.netlist.spice"
        net.write_text(text)
        rec["netlist"] = what
        rec["netlist_sha256"] = hashlib.sha256(text.encode()).hexdigest()
        rec["devices"] = pex.count_devices(text)

        def hold_run(code):
            deck, meas, names = hold_deck(cell, code, net, inputs, ports, fn)
            vals = _run(deck, root / f"hold_{code_key(code).replace(' ', '_').replace('=', '')}",
                        meas, name="hold", optional=[names["leave"]])
            t_leave = vals.get(names["leave"])
            out = []
            for st in STATES:
                for node in NODES:
                    r = {"code": code_key(code), "state": st, "node": node,
                         "should": should(st, node, code, fn),
                         "min": vals[names[(st, node, "min")]],
                         "max": vals[names[(st, node, "max")]]}
                    if r["should"] == 0:
                        r["leaves_band_us"] = (None if t_leave is None
                                               else round((t_leave - names["leave_from"]) * 1e6, 4))
                    out.append(r)
            return out

        def share_run(prev):
            deck, meas, cases = share_deck(cell, prev, net, inputs, ports, fn)
            vals = _run(deck, root / f"share_{code_key(prev).replace(' ', '_').replace('=', '')}",
                       meas, name="share")
            return [{"prev": code_key(prev), "next": code_key(c["next"]),
                     "order": ",".join(c["order"]), "low_node": low_node(c["next"], fn),
                     "lowest_1": {node: vals[c["lo"][node]] for node in NODES},
                     "end_level": vals[c["end"]]} for c in cases]

        def thr_run():
            deck, meas = threshold_deck(cell, net, inputs, ports)
            vals = _run(deck, root / "threshold", meas, name="threshold")
            return {node: vals[f"thr_{node}".lower()] for node in NODES}

        codes = slg.codes(inputs)
        n = jobs or cores()
        with ThreadPoolExecutor(max_workers=max(1, n)) as ex:
            fh = [ex.submit(hold_run, c) for c in codes]
            fs = [ex.submit(share_run, c) for c in codes]
            ft = ex.submit(thr_run)
            errors = []
            for f in fh + fs + [ft]:
                if f.exception() is not None:
                    errors.append(f"{type(f.exception()).__name__}: {f.exception()}")
            if errors:
                raise HoldError("; ".join(errors))
            rec["hold"] = [r for f in fh for r in f.result()]
            rec["share"] = [r for f in fs for r in f.result()]
            rec["threshold"] = ft.result()
        rec["problems"] = (judge_hold(rec["hold"], inputs, fn, p["vdd"], p["level_frac"])
                           + judge_share(rec["share"], rec["threshold"], inputs, fn,
                                         p["vdd"], p["level_frac"]))
        rec["ok"] = not rec["problems"]
    except Exception as exc:   # a check that cannot run fails
        rec["problems"].append(f"{type(exc).__name__}: {exc}")
        rec["ok"] = False
    rec["wall_s"] = round(time.monotonic() - t0, 3)
    rec["ngspice_cpu_s"] = round(cpu_under(root), 3)
    return rec


# ---------------------------------------------------------------- report
def report_path() -> Path:
    return BUILD / "reports" / "hold.json"


def text_path() -> Path:
    return BUILD / "reports" / "hold.txt"


def report_sources(cells=None) -> list[Path]:
    """What the report is made from: this step's modules, the cells'
    sources and the cell list, the specification's values, and the extracted
    netlist of every dynamic cell at the corner's RC corner."""
    dyn = dynamic_cells(cells)
    rc = params()["rc"]
    return (fresh.module_sources("iltri.hold") + fresh.cell_sources(CELLS if cells is None else cells)
            + fresh.spec_sources() + [pex.pex_path(c, rc) for c in dyn])


def header_lines(p: dict) -> list[str]:
    hi, lo = limits(p["vdd"], p["level_frac"])
    c = corner(p["corner"])
    return [
        "Hold check of the dynamic cells and their charge-sharing case "
        "(Iltri specification, section 4.3)",
        f"corner {p['corner']} ({c['section']}, {p['vdd']} V, {c['temp_c']} C), extracted "
        f"netlists (RC corner {p['rc']}); {DRIVE}; load on the outputs: {LOAD}",
        f"hold: {p['hold_us']:g} us per state and code; a 1 must stay above {hi:.4f} V "
        f"((1 - {p['level_frac']}) x VDD), a 0 below {lo:.4f} V ({p['level_frac']} x VDD), "
        "lowest and highest level over the whole window (ngspice MIN/MAX over every time point); "
        f".tran {HOLD_TSTEP_US}u <stop> 0 {HOLD_TMAX_US}u, method {HOLD_METHOD}",
        "windows: evaluated_isolate from the inputs' return to spacer in isolate; "
        "precharged_isolate from PC rise after a precharge; precharged_evaluate from EV rise "
        f"after a precharge of its own and {PRE_EV_NS:g} ns of isolate",
        "charge sharing: every (previous code, next code, arrival order); the stack first "
        "discharged by every rail high in evaluate, then the previous code evaluated, precharge, "
        f"the next code's inputs arriving in isolate {ARRIVE_NS:g} ns apart, then evaluate; "
        "lowest 1 of a node from the first arrival to the end of evaluate (the evaluating node: "
        f"to the rise of EV); .tran {SHARE_TSTEP_NS}n <stop> 0 {SHARE_TMAX_NS}n",
        "functional threshold: level of XT (XF) at which QT (QF) crosses VDD/2, DC sweep of a "
        f"source on the pin of the extracted netlist, {THR_STEP_MV} mV steps; the worst lowest 1 "
        f"must be above it; against (1 - {p['level_frac']}) x VDD = {hi:.4f} V for information",
    ]


def cell_text(rec: dict, p: dict) -> list[str]:
    vdd = p["vdd"]
    hi, lo = limits(vdd, p["level_frac"])
    out = [f"{rec['cell']:22s} {'PASS' if rec['ok'] else 'FAIL'}  (wall {rec.get('wall_s', 0):.1f} s, "
           f"ngspice CPU {rec.get('ngspice_cpu_s', 0):.1f} s)"]
    if rec.get("netlist"):
        out.append(f"  {rec['netlist']}; {rec.get('devices')} devices")
    if rec["hold"]:
        out.append("  hold        code       state                node should   lowest V  highest V  judged")
        for r in rec["hold"]:
            v = judged(r, r["should"])
            ok = v > hi if r["should"] == 1 else v < lo
            lv = ""
            if r["should"] == 0:
                t = r.get("leaves_band_us")
                lv = (f"; rises past {lo:.4f} V {t:.2f} us into the window" if t is not None
                      else f"; never rises past {lo:.4f} V")
            out.append(f"    {r['code']:>18s}  {r['state']:20s} {r['node']:4s} {r['should']:6d} "
                       f"{r['min']:10.4f} {r['max']:10.4f}  {v / vdd:.3f} VDD {'ok' if ok else 'MISS'}{lv}")
        out.append("  hold, worst over the codes:")
        for st in STATES:
            for node in NODES:
                for want in (1, 0):
                    w = worst_hold(rec["hold"], st, node, want)
                    if w is None:
                        continue
                    v = judged(w, want)
                    out.append(f"    {st:20s} {node} as {want}: {'lowest' if want else 'highest'} "
                               f"{v:.4f} V ({v / vdd:.3f} VDD), code {w['code']}")
    thr = rec.get("threshold") or {}
    if rec["share"]:
        out.append(f"  charge sharing: {len(rec['share'])} cases")
        for node in NODES:
            w = worst_share(rec["share"], node)
            t = thr.get(node)
            if w is None or not _finite(t):
                out.append(f"    {node}: no figure")
                continue
            v = w["lowest_1"][node]
            out.append(f"    {node}: lowest 1 {v:.4f} V ({v / vdd:.3f} VDD), prev {w['prev']}, next "
                       f"{w['next']}, order {w['order']}; threshold {t:.4f} V ({t / vdd:.3f} VDD): "
                       f"{'above' if v > t else 'NOT above'}; against {hi:.4f} V (information): "
                       f"{'above' if v > hi else 'below'}")
    for pr in rec["problems"][:40]:
        out.append(f"  problem: {pr}")
    if len(rec["problems"]) > 40:
        out.append(f"  ... {len(rec['problems']) - 40} more problems")
    return out


def write_report(recs: list[dict], path: Path | None = None, text: Path | None = None) -> str:
    p = params()
    data = {"check": "hold", "params": p, "load": LOAD, "drive": DRIVE,
            "cells": {r["cell"]: r for r in recs}}
    path = Path(path) if path else report_path()
    text = Path(text) if text else text_path()
    path.parent.mkdir(parents=True, exist_ok=True)
    body = "\n".join(header_lines(p) + [""] + [ln for r in recs for ln in cell_text(r, p)]) + "\n"
    tmp = path.with_name(f".{path.name}.{os.getpid()}")
    tmp.write_text(json.dumps(data, indent=1, sort_keys=True))
    os.replace(tmp, path)
    text.write_text(body)
    return body


def check_report(cells=None, path: Path | None = None, sources=None) -> list[str]:
    """Problems of the hold report: missing, garbled, older than a source,
    short of a dynamic cell, or a cell whose figures (judged again here) or
    recorded verdict fail. Empty when every dynamic cell passes."""
    path = Path(path) if path else report_path()
    dyn = dynamic_cells(cells)
    srcs = report_sources(cells) if sources is None else sources
    problems = fresh.older_than(path, srcs, "hold report")
    if not path.is_file():
        return problems + [f"{path} is missing (run `python3 -m iltri.hold`)"]
    try:
        data = json.loads(path.read_text())
        cellrecs = data["cells"]
        p = data["params"]
        if not isinstance(cellrecs, dict):
            raise TypeError("cells is not a mapping")
    except Exception as exc:
        return problems + [f"{path} does not read: {type(exc).__name__}: {exc}"]
    want = params()
    for k in ("corner", "hold_us", "level_frac", "vdd", "rc"):
        if p.get(k) != want[k]:
            problems.append(f"report made with {k} {p.get(k)!r}, the specification says {want[k]!r}")
    if not dyn:
        problems.append("no dynamic cell in the cell list")
    for c in dyn:
        r = cellrecs.get(c)
        if not isinstance(r, dict):
            problems.append(f"{c}: no verdict in the report")
            continue
        try:
            m = cell_module(c)
            got = (judge_hold(r["hold"], m.INPUTS, m.FUNCTION_OF, want["vdd"], want["level_frac"])
                   + judge_share(r["share"], r["threshold"], m.INPUTS, m.FUNCTION_OF,
                                 want["vdd"], want["level_frac"]))
        except Exception as exc:
            problems.append(f"{c}: figures do not read: {type(exc).__name__}: {exc}")
            continue
        problems += [f"{c}: {x}" for x in got]
        if r.get("ok") is not True:
            problems.append(f"{c}: recorded verdict FAIL: "
                            + "; ".join(str(x) for x in r.get("problems", [])[:5]))
        elif got:
            problems.append(f"{c}: recorded PASS but its figures fail")
    return problems


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description="Hold check of the dynamic cells (section 4.3)")
    ap.add_argument("--jobs", type=int, default=cores(), help="ngspice processes at once")
    ap.add_argument("cells", nargs="*")
    a = ap.parse_args(argv)
    set_slots(a.jobs)
    cells = dynamic_cells(a.cells or None)
    if not cells:
        print("hold: no dynamic cell to check")
        return 1
    recs = [check_cell(c, jobs=a.jobs) for c in cells]
    print(write_report(recs), end="")
    return 0 if recs and all(r["ok"] for r in recs) else 1


if __name__ == "__main__":
    sys.exit(main())
