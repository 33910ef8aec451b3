"""The independent re-simulation of the Liberty files (Iltri specification,
section 4.4): a bench of its own, sharing with the characteriser only the
ngspice runner and the netlist (iltri/ngspice.py), the nets of a
state-holding cell's internal nodes in it (char.internal_nets, a match of the
extracted netlist to the schematic's CDL) and the cell's ARCS data.

Stimulus: the moving input comes from a chain of two sg13_lv inverters (an
ideal 50 ps ramp into a small inverter, a larger one driving the pin, a
capacitor on the pin found by secant steps so that the pin's 20-80 %
transition lies near OFF_GRID[0]); the output carries OFF_GRID[1] (times the
cell's drive). Both lie off the index grid. A dynamic cell's dynamic nodes
(liberty.detector_pins: a DR-SLG gate's XT and XF) carry the stated load of a
completion detector (liberty.detector_load: the input capacitance of
iltri_cd_x1's pin on that node, from the build's fragment of iltri_cd_x1 at
the corner) wherever they are not the measured output; a dynamic node that is
measured carries DETECTOR_OFF_GRID of its own index (liberty.detector_index), the
tables' load axis of that pin (Iltri specification, section 3.5). Times come from separate `when` measurements; the table is
read by bilinear interpolation at the transition measured at the pin and at
the load, never at the nearest index point. The output's edge is read from the
waveform, so a table under the wrong edge or a wrong timing_sense is found.

Besides the timing of every arc of each logic cell (delay and transition, the
specification's resim limits), each entry type is compared for every cell at
both corners: internal energy (same point; the characteriser's definition,
iltri.char.ENERGY_DEF, measured here by this bench's own sources: VSS through
a 0 V source, the moving pin through another), pin capacitance (charge drawn by
an ideal step of its own), leakage (each state, currents read at one instant
after a hold of HOLD_NS) and cell_leakage_power. Their limits, REL below, are set to
find a factor of two, a swapped rise/fall or a least value in place of a
greatest, not to repeat the characteriser's accuracy.

A state-holding cell (the stage controller: INTERNAL_NODES, a statetable)
has two more entry types, each simulated on its extracted netlist with ideal
input steps (`state_checks`), the levels of the outputs and of the internal
nodes' nets read at the end of each input state (within LEVEL_FRAC of a
rail, else the run fails as undecided). The statetable: from every stable
state that the cell's model reaches from its first state (`reachable`,
breadth first; the state each sequence leads to is measured, not assumed),
each single input change; the settled internal nodes must be the Liberty's
statetable applied to the measured start state (rows applied until the nodes
settle), each output its function or state_function of the measured levels,
and every row of the table must be the first row of some change
(`compare_states`). The `when` of each arc that names an internal node: the
arc's edge from a reached state where the `when` holds (measured before the
edge) must switch its output in the edge of the group's tables, and from a
state where it holds with one internal-node term negated (each in turn) must
leave it (`compare_conditions`). Leakage of such a cell is read after every
arc's sequence and named by the measured internal nodes too.
"""
from __future__ import annotations

import json
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import liberty
from .cells import CELLS, cell_module
from .ngspice import SimError, cell_netlist, corner, cpu_under, header, run, set_slots
from .spec import BUILD, build_dir, cores, spec

OFF_GRID = (0.2, 0.04)        # input transition (ns), load (pF) of a x1 cell: off the index
                              # grid; the load times the cell's drive, as the tables' loads
SLEW_WINDOW = 0.05            # the pin's transition within 5 % of OFF_GRID[0]
SECANT_STEPS = 6
STEP_PS = 2                   # fixed largest time step of this bench (its own choice, not the
                              # characteriser's error control); against 1 ps it moved no figure of
                              # iltri_slg_and2_x1 (typ) or iltri_inv_x1 (slow) by more than 0.15 %
HOLD_NS = 1.0e7               # leakage: read after 10 ms in a state (the slow nodes settle)
STEP_NS = 0.05                # ideal edges (steps) of this bench
REL = {"capacitance": 0.05, "leakage": 0.02, "energy": 0.15}
JOBS = cores()              # ngspice processes at once (one thread each)


LEVEL_FRAC = 0.1              # a settled level within 10 % of VDD of a rail (else undecided)
SEQ_NS = 3.0                  # state checks: each input state held this long
DETECTOR_OFF_GRID = (2, 3, 0.5)   # a measured dynamic node's load: halfway between these two
                                 # points of its index (off the grid, inside the table)


def _lim_time(ns: float) -> float:
    s = spec()["liberty"]
    return max(s["resim_rel"] * abs(ns), s["resim_abs_ps"] * 1e-3)


def _ins(cell):
    return [p for p, d in cell_module(cell).PORTS if d == "input"]


def _node(p: str) -> str:
    return "p_" + p.lower()


class Bench:
    def __init__(self, cell: str, corner_name: str, root: Path | None = None):
        self.cell, self.cn = cell, corner_name
        self.vdd = float(corner(corner_name)["vdd_v"])
        self.sub, self.note = cell_netlist(cell, corner_name)
        self.dir = (Path(root) / corner_name / cell) if root else build_dir("resim", corner_name, cell)
        from .char import internal_nets     # the internal nodes' nets of the extracted netlist
        self.nets = internal_nets(cell, self.sub)

    def _common(self, sensed: str | None = None) -> list[str]:
        """Supply, ground (through Vgnd) and the cell; the pin `sensed` through Vsns."""
        ports = " ".join("vssn" if d == "ground" else "vcc" if d == "power"
                         else _node(p) + "_s" if p == sensed else _node(p)
                         for p, d in cell_module(self.cell).PORTS)
        lines = [f"* resim {self.cell} {self.cn}", header(self.cn), self.sub,
                 "Vcc vcc 0 {vdd}", "Vgnd vssn 0 0", f"Xc {ports} {self.cell}"]
        if sensed:
            lines.append(f"Vsns {_node(sensed)} {_node(sensed)}_s 0")
        return lines

    def _wave(self, values: list[int], t0: float, dt: float) -> str:
        """Steps of STEP_NS at t0, t0+dt, ...: a PWL of the levels."""
        pts = [f"0 {values[0] * self.vdd:.4g}"]
        for k in range(1, len(values)):
            t = t0 + (k - 1) * dt
            pts += [f"{t:.6g}n {values[k - 1] * self.vdd:.4g}",
                    f"{t + STEP_NS:.6g}n {values[k] * self.vdd:.4g}"]
        return "PWL(" + " ".join(pts) + ")"

    def timing(self, arc: dict, out: str, cx: float, load: float, tag: str,
               side: dict | None = None) -> dict:
        """One arc with its input through the inverter chain; `out` loaded by
        `load` (pF), each output of `side` by its load (pF)."""
        side = {p: c for p, c in (side or {}).items() if p != out}
        pin = arc["pin"]
        ins = _ins(self.cell)
        states = [dict(s) for s in arc["setup"]]
        end = dict(states[-1])
        end[pin] = 1 - end[pin]
        states.append(end)
        dt = 2.0 + 5.0 * OFF_GRID[0]
        t_edge = 1.0 + (len(states) - 2) * dt        # start of the measured step
        stop = t_edge + 3.0 + 60.0 * load + 6.0 * OFF_GRID[0]
        lines = self._common(sensed=pin)
        for p in ins:
            vals = [s[p] for s in states]
            if p == pin:
                lines += [f"Vsrc src 0 {self._wave(vals, 1.0, dt)}", "Vdd2 vd2 0 {vdd}",
                          "Xi1p mid src vd2 vd2 sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1",
                          "Xi1n mid src 0 0 sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1",
                          f"Xi2p {_node(p)} mid vd2 vd2 sg13_lv_pmos w=3.36u l=0.13u ng=1 m=1",
                          f"Xi2n {_node(p)} mid 0 0 sg13_lv_nmos w=2.22u l=0.13u ng=1 m=1",
                          f"Cx {_node(p)} 0 {cx:.6e}"]
            else:
                lines.append(f"V{p} {_node(p)} 0 {self._wave(vals, 1.0, dt)}")
        if out:
            lines.append(f"Cl {_node(out)} 0 {load:.6g}p")
        lines += [f"Cs_{p.lower()} {_node(p)} 0 {c:.6g}p" for p, c in side.items()]
        v = self.vdd
        ie = "rise" if end[pin] else "fall"
        ms = [f"in20 when v({_node(pin)})={0.2 * v:.5g} {ie}=1 td={t_edge:.6g}n",
              f"in50 when v({_node(pin)})={0.5 * v:.5g} {ie}=1 td={t_edge:.6g}n",
              f"in80 when v({_node(pin)})={0.8 * v:.5g} {ie}=1 td={t_edge:.6g}n"]
        if out:
            o = _node(out)
            ms += [f"o_before find v({o}) at={t_edge:.6g}n",
                   f"o_after find v({o}) at={stop:.6g}n",
                   f"o20 when v({o})={0.2 * v:.5g} cross=1 td={t_edge:.6g}n",
                   f"o50 when v({o})={0.5 * v:.5g} cross=1 td={t_edge:.6g}n",
                   f"o80 when v({o})={0.8 * v:.5g} cross=1 td={t_edge:.6g}n",
                   f"q_gnd integ i(vgnd) from={t_edge:.6g}n to={stop:.6g}n",
                   f"q_sns integ i(vsns) from={t_edge:.6g}n to={stop:.6g}n"]
            for p in side:       # a loaded output that falls dumps its load into ground
                ms += [f"s_{p.lower()}_before find v({_node(p)}) at={t_edge:.6g}n",
                       f"s_{p.lower()}_after find v({_node(p)}) at={stop:.6g}n"]
        lines += [f".meas tran {m}" for m in ms]
        lines += [".option method=gear", f".tran {STEP_PS}p {stop + 0.05:.6g}n 0 {STEP_PS}p", ".end"]
        r = run("\n".join(lines) + "\n", self.dir / tag, [m.split()[0] for m in ms])
        res = {"slew_in": (r["in80"] - r["in20"]) * 1e9 * (1 if ie == "rise" else -1)}
        if out:
            rises = r["o_after"] > r["o_before"]
            # the side loads' charge that went to ground: outputs from above
            # half VDD to below it
            c_side = sum(c for p, c in side.items()
                         if r[f"s_{p.lower()}_before"] > 0.5 * v > r[f"s_{p.lower()}_after"])
            a, b = (r["o_before"], r["o_after"]) if rises else (v - r["o_before"], v - r["o_after"])
            if a > 0.05 * v or abs(b - v) > 0.005 * v:     # from near one rail to the other
                raise SimError(f"{self.dir / tag}: {out} moved from {r['o_before']:.3g} V to "
                               f"{r['o_after']:.3g} V, not a full settled swing")
            res.update(edge="rise" if rises else "fall", in_edge=ie,
                       delay=(r["o50"] - r["in50"]) * 1e9,
                       slew=abs(r["o80"] - r["o20"]) * 1e9,
                       # charge into ground less half the pin's, less the load's on a fall
                       energy=(r["q_gnd"] - r["q_sns"] / 2) * v * 1e12
                       - ((0.0 if rises else load) + c_side) * v * v)
        return res

    def find_cx(self, arc: dict, tag: str) -> float:
        """Secant steps on log(C) until the pin's transition is near OFF_GRID[0]."""
        target = OFF_GRID[0]
        xs = [math.log(2e-13), math.log(6e-13)]
        fs = []
        for k in range(SECANT_STEPS):
            if k >= 2:
                x0, x1, f0, f1 = xs[-2], xs[-1], fs[-2], fs[-1]
                xs.append(x1 - f1 * (x1 - x0) / (f1 - f0) if f1 != f0 else x1)
            s = self.timing(arc, "", math.exp(xs[k]), 0.0, f"{tag}/cx{k}")["slew_in"]
            fs.append(math.log(s / target))
            if abs(s / target - 1) < SLEW_WINDOW / 2:
                return math.exp(xs[k])
        best = min(range(len(fs)), key=lambda i: abs(fs[i]))
        if abs(math.exp(fs[best]) - 1) > SLEW_WINDOW:
            raise SimError(f"{self.cell} {tag}: input transition not within "
                           f"{SLEW_WINDOW:.0%} of {target} ns after {SECANT_STEPS} steps")
        return math.exp(xs[best])

    def ideal(self, states: list[dict], pin: str | None, tag: str) -> dict:
        """Ideal steps through the states: with `pin`, the charge through its
        source on its last two steps; without, every source's current after
        HOLD_NS in the last state (leakage)."""
        ins = _ins(self.cell)
        dt = 2.0
        t_last = 1.0 + (len(states) - 2) * dt
        lines = self._common()
        for p in ins:
            lines.append(f"V{p} {_node(p)} 0 {self._wave([s[p] for s in states], 1.0, dt)}")
        if pin:     # pin charge: fine steps over the edges
            ms = [f"q_a integ i(v{pin.lower()}) from={t_last - dt:.6g}n to={t_last - 0.2:.6g}n",
                  f"q_b integ i(v{pin.lower()}) from={t_last:.6g}n to={t_last + dt - 0.2:.6g}n"]
            tran = f".tran {STEP_PS}p {t_last + dt:.6g}n 0 {STEP_PS}p"
        else:       # leakage: steps grow over the hold
            t_read = (t_last + HOLD_NS) * 1e-9
            ms = [f"i_cc find i(vcc) at={t_read:.9g}"]
            ms += [f"i_{p.lower()} find i(v{p.lower()}) at={t_read:.9g}" for p in ins]
            ms += [f"h_{n.lower()} find v(xc.{net}) at={t_read:.9g}" for n, net in self.nets.items()]
            tran = f".tran {t_read / 50:.9g} {t_read * 1.02:.9g}"
        lines += [f".meas tran {m}" for m in ms] + [".option method=gear", tran, ".end"]
        r = run("\n".join(lines) + "\n", self.dir / tag, [m.split()[0] for m in ms])
        if pin:
            return {"q_a": r["q_a"], "q_b": r["q_b"]}
        fin = states[-1]
        pw = -self.vdd * (r["i_cc"] + sum(r[f"i_{p.lower()}"] for p in ins if fin[p]))
        held = {n: self.bit(r[f"h_{n.lower()}"], f"{tag}: internal node {n}") for n in self.nets}
        return {"leak_pw": pw * 1e12, "state": fin, "held": held}

    def bit(self, v: float, where: str) -> int:
        """A settled level as 0 or 1; a level more than LEVEL_FRAC x VDD from
        both rails is undecided and raises SimError."""
        if abs(v) <= LEVEL_FRAC * self.vdd:
            return 0
        if abs(v - self.vdd) <= LEVEL_FRAC * self.vdd:
            return 1
        raise SimError(f"{self.cell} {self.cn} {where}: {v:.4g} V, neither rail")

    def sequence(self, states: list[dict], tag: str) -> list[dict]:
        """Ideal steps through the input states, each held SEQ_NS: the level
        (0/1, `bit`) of every output and internal node at the end of each
        state, and the volts."""
        ins = _ins(self.cell)
        outs = [p for p, d in cell_module(self.cell).PORTS if d == "output"]
        lines = self._common()
        for p in ins:
            lines.append(f"V{p} {_node(p)} 0 {self._wave([s[p] for s in states], SEQ_NS, SEQ_NS)}")
        probes = {p: f"v({_node(p)})" for p in outs}
        probes.update({n: f"v(xc.{net})" for n, net in self.nets.items()})
        ms = []
        for k in range(len(states)):
            t = SEQ_NS * (k + 1) - 0.01
            ms += [f"k{k}_{p.lower()} find {v} at={t:.6g}n" for p, v in probes.items()]
        lines += [f".meas tran {m}" for m in ms]
        lines += [".option method=gear",
                  f".tran {STEP_PS}p {SEQ_NS * len(states):.6g}n 0 {10 * STEP_PS}p", ".end"]
        r = run("\n".join(lines) + "\n", self.dir / tag, [m.split()[0] for m in ms])
        out = []
        for k, st in enumerate(states):
            volts = {p: r[f"k{k}_{p.lower()}"] for p in probes}
            out.append({"inputs": dict(st), "volts": volts,
                        "bits": {p: self.bit(v, f"{tag} state {k} {p}") for p, v in volts.items()}})
        return out


def _when(cell, st: dict, skip: str | None) -> str:
    return "&".join(p if st[p] else f"!{p}" for p in _ins(cell) if p != skip)


def _arc_when(cell, a: dict) -> str:
    """The condition of an arc's timing group: the arc's own `when` where it
    gives one (a state-holding cell's, on pins and internal nodes), else the
    other inputs' states before its edge."""
    return a["when"].strip() if a.get("when") is not None else _when(cell, a["setup"][-1], a["pin"])


def _state_when(cell, st: dict, held: dict) -> str:
    """A state as a Liberty `when`: the inputs, then the internal nodes."""
    both = [(p, st[p]) for p in _ins(cell)] + list(held.items())
    return "&".join(p if v else f"!{p}" for p, v in both)


# --- A state-holding cell: its statetable and the `when` of its arcs, simulated ------

def _model_settle(cell: str, ins: dict, nodes: tuple) -> tuple:
    m = cell_module(cell)
    return tuple(int(v) for v in m.next_state(*[ins[p] for p in m.STATETABLE["inputs"]], *nodes))


def reachable(cell: str) -> dict:
    """{(input levels, node levels): the input states that reach it} for every
    stable state the cell's model (its next_state) reaches from the first
    state of its first arc, one input changing at a time (shortest
    sequences, breadth first). Where the sequence leads is measured on the
    extracted cell by every check that uses it; the model only finds it."""
    m = cell_module(cell)
    ins = _ins(cell)
    nodes = list(m.INTERNAL_NODES)
    first = {p: m.ARCS[0]["setup"][0][p] for p in ins}
    ends = {_model_settle(cell, first, st) for st in
            __import__("itertools").product((0, 1), repeat=len(nodes))}
    if len(ends) != 1:
        raise SimError(f"{cell}: the first state {first} does not set the internal nodes")
    start = (tuple(first[p] for p in ins), ends.pop())
    seen = {start: [first]}
    todo = [start]
    while todo:
        key = todo.pop(0)
        for p in ins:
            nxt = dict(zip(ins, key[0]))
            nxt[p] = 1 - nxt[p]
            k2 = (tuple(nxt[q] for q in ins), _model_settle(cell, nxt, key[1]))
            if k2 not in seen:
                seen[k2] = seen[key] + [nxt]
                todo.append(k2)
    return seen


def _holds(expr: str, levels: dict) -> bool:
    from .static import function_value
    return bool(function_value(expr, levels)) if expr else True


def _negations(cell: str, when: str) -> list[str]:
    """The `when` with one internal-node term negated, for each such term."""
    nodes = set(cell_module(cell).INTERNAL_NODES)
    terms = [t.strip() for t in when.split("&")] if when else []
    out = []
    for k, t in enumerate(terms):
        if t.lstrip("!") in nodes:
            flip = t[1:] if t.startswith("!") else "!" + t
            out.append("&".join(terms[:k] + [flip] + terms[k + 1:]))
    return out


def state_checks(b: "Bench", ex) -> tuple[list[dict], list[dict]]:
    """The two simulations of a state-holding cell's behaviour on its
    extracted netlist. States: from every stable state the model reaches,
    each single input change; the levels of the internal nodes and outputs
    before it and after the cell has settled (compared with the Liberty's
    statetable by `compare_states`). Conditions: for each arc whose `when`
    names an internal node, its edge from a state where that `when` holds,
    and from one where it holds with one internal-node term negated (each in
    turn): whether each of the arc's outputs switched (compared with the
    timing groups by `compare_conditions`)."""
    cell = b.cell
    ins = _ins(cell)
    reach = reachable(cell)
    cases = []
    for (iv, nv), seq in reach.items():
        for p in ins:
            nxt = dict(seq[-1])
            nxt[p] = 1 - nxt[p]
            cases.append(("state", seq + [nxt], None))
    for k, a in enumerate(cell_module(cell).ARCS):
        when = _arc_when(cell, a)
        if not _negations(cell, when):
            continue
        for variant in [when] + _negations(cell, when):
            found = None
            for (iv, nv), seq in sorted(reach.items(), key=lambda kv: len(kv[1])):
                levels = dict(zip(ins, iv), **dict(zip(cell_module(cell).INTERNAL_NODES, nv)))
                pre_edge = levels[a["pin"]] == (0 if a["edge"] == "rise" else 1)
                if pre_edge and _holds(variant, levels):
                    found = seq
                    break
            if found is None:
                cases.append(("cond", None, (k, variant)))
                continue
            nxt = dict(found[-1])
            nxt[a["pin"]] = 1 - nxt[a["pin"]]
            cases.append(("cond", found + [nxt], (k, variant)))

    def one(n):
        kind, seq, info = cases[n]
        return b.sequence(seq, f"{kind}{n:02d}") if seq else None

    res = list(ex.map(one, range(len(cases))))
    states, conds = [], []
    arcs = cell_module(cell).ARCS
    for (kind, seq, info), r in zip(cases, res):
        if kind == "state":
            before, after = r[-2], r[-1]
            states.append({"inputs": after["inputs"], "sequence": seq,
                           "start": {n: before["bits"][n] for n in b.nets},
                           "end": {n: after["bits"][n] for n in b.nets},
                           "outputs": {p: after["bits"][p] for p in after["bits"] if p not in b.nets},
                           "volts": after["volts"]})
            continue
        k, variant = info
        a = arcs[k]
        rec = {"related": a["pin"], "in_edge": a["edge"], "when": variant, "arc": k,
               "sequence": seq}
        if r is None:
            rec.update(reached=False)
        else:
            before, after = r[-2], r[-1]
            rec.update(reached=True,
                       pre={**before["inputs"], **{n: before["bits"][n] for n in b.nets}},
                       outputs={o: [before["bits"][o], after["bits"][o]] for o, _ in a["outputs"]})
        conds.append(rec)
    return states, conds


def compare_states(lib: liberty.Group, sim: dict) -> list[dict]:
    """Each simulated state change of a state-holding cell beside the
    Liberty: the nodes it settled to against the statetable applied to the
    measured start state and the new inputs (rows until settled); each
    output against its function or state_function of the measured levels;
    and every row of the table exercised by at least one change (rows of
    {what, lib, sim, limit, ok}). A cell without a statetable or a table
    that cannot be applied gives failed rows."""
    rows = []
    if not sim.get("states"):
        return rows
    try:
        cg = liberty.cell(lib, sim["cell"])
        st = liberty.statetable(cg)
    except liberty.LibertyError as e:
        return [{"what": "statetable", "lib": None, "sim": "simulated", "limit": 0, "ok": False,
                 "error": str(e)}]
    used = set()
    for c in sim["states"]:
        ins, start, end = c["inputs"], c["start"], c["end"]
        name = (f"statetable from {_state_when(sim['cell'], c['sequence'][-2], start)} "
                f"to inputs {_when(sim['cell'], ins, None)}")
        try:
            used.add(st.row_of(ins, start))
            want = st.settle(ins, start)
        except liberty.LibertyError as e:
            rows.append({"what": name, "lib": str(e), "sim": end, "limit": 0, "ok": False})
            continue
        rows.append({"what": name, "lib": want, "sim": end, "limit": 0, "ok": want == end})
        for p, got in c["outputs"].items():
            pg = cg.find("pin", p)
            expr = None
            if len(pg) == 1:
                expr = pg[0].attrs.get("state_function", pg[0].attrs.get("function"))
            try:
                lv = _holds(expr, {**ins, **end}) if expr else None
            except ValueError:
                lv = None
            rows.append({"what": f"{name}: {p} ({expr})", "lib": None if lv is None else int(lv),
                         "sim": got, "limit": 0, "ok": lv is not None and int(lv) == got})
    for k, r in enumerate(st.rows):
        rows.append({"what": f"statetable row {k + 1} ({' '.join(r[0])} : {' '.join(r[1])} : "
                             f"{' '.join(r[2])}) exercised", "lib": k + 1,
                     "sim": k in used, "limit": 0, "ok": k in used})
    return rows


def compare_conditions(lib: liberty.Group, sim: dict) -> list[dict]:
    """Each timing group of the cell whose `when` names an internal pin:
    its output switched, in the edge of its table, from a state where the
    `when` held, and did not switch from states where it held with one
    internal-node term negated (each in turn); a condition without such a
    simulation fails."""
    rows = []
    try:
        cg = liberty.cell(lib, sim["cell"])
    except liberty.LibertyError as e:
        return [{"what": "conditions", "lib": None, "sim": None, "limit": 0, "ok": False,
                 "error": str(e)}]
    internal = set(liberty.internal_pins(cg))
    recs = sim.get("conditions") or []
    for pg in cg.find("pin"):
        out = pg.args[0]
        for g in pg.find("timing"):
            when = g.attrs.get("when", "")
            names = {t.strip().lstrip("!") for t in when.split("&")} if when else set()
            if not names & internal:
                continue
            rel = g.attrs.get("related_pin")
            edges = [e for e in ("rise", "fall") if g.find(f"cell_{e}")]
            terms = [t.strip() for t in when.split("&")]
            variants = [(when, True)]
            for k, t in enumerate(terms):
                if t.lstrip("!") in internal:
                    flip = t[1:] if t.startswith("!") else "!" + t
                    variants.append(("&".join(terms[:k] + [flip] + terms[k + 1:]), False))
            for w, must in variants:
                name = f"{rel}->{out} when {w}: {'switches' if must else 'holds'}"
                hit = [r for r in recs if r["related"] == rel and r["when"] == w and r.get("reached")
                       and out in r["outputs"]]
                if len(hit) != 1:
                    rows.append({"what": name, "lib": w, "sim": f"{len(hit)} simulations",
                                 "limit": 0, "ok": False})
                    continue
                r = hit[0]
                b0, b1 = r["outputs"][out]
                pre_ok = _holds(w, r["pre"])
                if must:
                    ok = pre_ok and b0 != b1 and edges == ["rise" if b1 else "fall"]
                else:
                    ok = pre_ok and b0 == b1
                rows.append({"what": name, "lib": f"{w} {edges}", "sim": f"{b0}->{b1} from {r['pre']}",
                             "limit": 0, "ok": ok})
    return rows


def off_grid(cell: str) -> tuple[float, float]:
    """The off-grid point of a cell: OFF_GRID with the load times its drive."""
    return OFF_GRID[0], OFF_GRID[1] * liberty.drive(cell)


def detector_off_grid(corner_name: str, pin: str) -> float:
    """A measured dynamic node's load (pF): DETECTOR_OFF_GRID of its index."""
    a, b, f = DETECTOR_OFF_GRID
    ix = liberty.detector_index(corner_name, pin)
    return ix[a] + f * (ix[b] - ix[a])


def loads_of(cell: str, corner_name: str, out: str) -> tuple[float, dict]:
    """The measured output's load and the side loads {pin: pF} of a point:
    a dynamic node at detector_off_grid, any other output at off_grid; every
    dynamic node that is not measured at the detector's stated load."""
    det = liberty.detector_pins(cell)
    side = {p: liberty.detector_load(corner_name, p) for p in det if p != out}
    return (detector_off_grid(corner_name, out) if out in det else off_grid(cell)[1]), side


def point(cell: str, corner_name: str, k: int, out: str, side: dict | None = None,
          root: Path | None = None) -> dict:
    """Arc k of `cell` at its off-grid point measured at `out`, as `simulate`
    measures it, but with the side loads `side` ({pin: pF}) when given
    (for a check that a table holds the load it says it holds)."""
    b = Bench(cell, corner_name, root)
    a = cell_module(cell).ARCS[k]
    load, side0 = loads_of(cell, corner_name, out)
    side = side0 if side is None else side
    cx = b.find_cx(a, f"pt{k:02d}_cx")
    r = b.timing(a, out, cx, load, f"pt{k:02d}_{out}", side=side)
    r.update(pin=out, related=a["pin"], when=_arc_when(cell, a),
             load=load, side=side, energy_here=False)
    return r


def simulate(cell: str, corner_name: str, jobs: int = JOBS, root: Path | None = None) -> dict:
    """Every arc of `cell` at its off-grid point, the capacitance of every
    input, the leakage of every state an arc leaves: the figures to compare."""
    b = Bench(cell, corner_name, root)
    og = off_grid(cell)
    arcs = cell_module(cell).ARCS
    # the capacitor in front of each pin, per edge (the inverter chain's rise
    # and fall differ); the timing run measures the transition it gives anew,
    # and the table is read there
    keys = {}
    for a in arcs:
        keys.setdefault((a["pin"], a["edge"]), a)
    with ThreadPoolExecutor(max(1, min(jobs, JOBS))) as ex:
        order = list(keys)
        cx = dict(zip(order, ex.map(lambda n: b.find_cx(keys[order[n]], f"cx{n:02d}_{order[n][0]}"),
                                    range(len(order)))))
        work = [(i, out) for i, a in enumerate(arcs) for out, _ in a["outputs"]]

        def one(item):
            i, out = item
            a = arcs[i]
            k = (a["pin"], a["edge"])
            load, side = loads_of(cell, corner_name, out)
            r = b.timing(a, out, cx[k], load, f"arc{i:02d}_{out}", side=side)
            r.update(pin=out, related=a["pin"], when=_arc_when(cell, a),
                     energy_here=(out == a["outputs"][-1][0]), load=load, side=side)
            return r

        timing = list(ex.map(one, work))

        def states_of(a, ret):
            st = [dict(s) for s in a["setup"]]
            e = dict(st[-1])
            e[a["pin"]] = 1 - e[a["pin"]]
            st.append(e)
            if ret:
                st.append(dict(st[-2]))
            return st

        first = {}
        for a in arcs:
            first.setdefault(a["pin"], a)
        caps = dict(zip(first, ex.map(lambda p: b.ideal(states_of(first[p], True), p, f"cap_{p}"),
                                      first)))
        leak_arcs = {}
        if b.nets:      # a state-holding cell: every arc's end state, named by its held nodes
            for k, a in enumerate(arcs):
                leak_arcs[f"arc{k}"] = a
        else:
            for a in arcs:
                leak_arcs.setdefault(_when(cell, states_of(a, False)[-1], None), a)
        got = dict(zip(leak_arcs, ex.map(lambda w: b.ideal(states_of(leak_arcs[w], False), None,
                                                           f"leak_{list(leak_arcs).index(w)}"),
                                         leak_arcs)))
        leaks = {}
        for w, r in got.items():
            leaks.setdefault(_state_when(cell, r["state"], r["held"]) if b.nets else w, r)
        states, conds = (state_checks(b, ex) if b.nets else ([], []))
    cap_out = {}
    for p, r in caps.items():
        a = first[p]
        edge_q = abs(r["q_a"]) / b.vdd * 1e12
        back_q = abs(r["q_b"]) / b.vdd * 1e12
        # states_of(..., True): the pin's edge, then its return
        cap_out[p] = {"rise": edge_q if a["edge"] == "rise" else back_q,
                      "fall": back_q if a["edge"] == "rise" else edge_q}
    return {"cell": cell, "corner": corner_name, "netlist": b.note, "off_grid": list(og),
            "timing": timing, "caps": cap_out,
            "leakage": {w: r["leak_pw"] for w, r in leaks.items()},
            "states": states, "conditions": conds}


def _attr(g: liberty.Group, name: str) -> float | None:
    """A number attribute; None when absent; a NaN, an infinity or a word
    raises LibertyError (it would pass every comparison)."""
    return liberty.number(g.attrs[name]) if name in g.attrs else None


def compare(lib: liberty.Group, sim: dict) -> list[dict]:
    """Each figure of `sim` beside the Liberty value it checks: rows of
    {what, lib, sim, limit, ok}. A figure the Liberty lacks is a failed row."""
    rows = []

    def row(what, lv, sv, lim):
        ok = (lv is not None and math.isfinite(lv) and math.isfinite(sv) and math.isfinite(lim)
              and abs(lv - sv) <= lim)
        rows.append({"what": what, "lib": lv, "sim": sv, "limit": lim, "ok": ok})

    try:
        cg = liberty.cell(lib, sim["cell"])
    except liberty.LibertyError as e:
        return [{"what": f"cell {sim['cell']}", "lib": None, "sim": None, "limit": 0,
                 "ok": False, "error": str(e)}]
    for t in sim["timing"]:
        load = t["load"]         # the measured output's load (pF)
        name = f"{t['related']}->{t['pin']} when {t['when']}"
        groups = []
        try:
            groups = liberty.timing_groups(cg, t["pin"], t["related"], t["when"])
        except liberty.LibertyError:
            pass
        want_sense = "positive_unate" if t["edge"] == t["in_edge"] else "negative_unate"
        if len(groups) != 1:
            row(f"{name}: timing group", None, 1, 0)
            continue
        g = groups[0]
        rows.append({"what": f"{name}: timing_sense", "lib": g.attrs.get("timing_sense"),
                     "sim": want_sense, "limit": 0,
                     "ok": g.attrs.get("timing_sense") == want_sense})
        for kind, key in ((f"cell_{t['edge']}", "delay"), (f"{t['edge']}_transition", "slew")):
            found = g.find(kind)
            lv = liberty.table(found[0]).lookup(t["slew_in"], load) if len(found) == 1 else None
            row(f"{name}: {kind}", lv, t[key], _lim_time(t[key]))
        if t["energy_here"]:
            kind = f"{t['edge']}_power"
            ps = [p for p in cg.one("pin", t["pin"]).find("internal_power")
                  if p.attrs.get("related_pin") == t["related"] and p.attrs.get("when", "") == t["when"]]
            found = ps[0].find(kind) if len(ps) == 1 else []
            lv = liberty.table(found[0]).lookup(t["slew_in"], load) if len(found) == 1 else None
            row(f"{name}: {kind}", lv, t["energy"], REL["energy"] * abs(t["energy"]))
    for p, c in sim["caps"].items():
        pg = cg.find("pin", p)
        for edge in ("rise", "fall"):
            lv = _attr(pg[0], f"{edge}_capacitance") if pg else None
            row(f"{p}: {edge}_capacitance", lv, c[edge], REL["capacitance"] * c[edge])
    lk = {g.attrs.get("when"): _attr(g, "value") for g in cg.find("leakage_power")}
    for w, v in sim["leakage"].items():
        row(f"leakage_power when {w}", lk.get(w), v, REL["leakage"] * abs(v))
    mean = sum(sim["leakage"].values()) / len(sim["leakage"])
    row("cell_leakage_power (mean of the states)", _attr(cg, "cell_leakage_power"),
        mean, REL["leakage"] * abs(mean))
    # a state-holding cell: its statetable and the `when` of its arcs
    if sim.get("states") or sim.get("conditions") or cg.find("statetable"):
        if not sim.get("states"):
            rows.append({"what": "statetable: no simulated state change", "lib": None, "sim": None,
                         "limit": 0, "ok": False})
        rows += compare_states(lib, sim) + compare_conditions(lib, sim)
    return rows


def logic_cells() -> list[str]:
    return [c for c in CELLS if getattr(cell_module(c), "ARCS", None)]


def results_path(corner_name: str) -> Path:
    return BUILD / "resim" / corner_name / "results.json"


def sources(corner_name: str) -> list[Path]:
    """What the re-simulation of a corner is made from: this bench and every
    project module it imports, the cells' sources, the specification and
    the extracted netlists it simulates."""
    from . import extract, fresh
    rc = corner(corner_name)["rc"]
    return (fresh.module_sources("iltri.resim") + fresh.cell_sources(logic_cells())
            + fresh.spec_sources()
            + [Path(extract.extracted_netlist(c, rc)) for c in logic_cells()])


def results(corner_name: str) -> list[dict]:
    """The build's re-simulation of a corner (python3 -m iltri.resim), after
    checking that it is newer than everything it was made from and holds
    every logic cell once; anything else raises (fresh.StaleOutput,
    SimError)."""
    from . import fresh
    p = results_path(corner_name)
    fresh.require_fresh(p, sources(corner_name), remedy="python3 -m iltri.resim")
    try:
        sims = json.loads(p.read_text())
    except json.JSONDecodeError as e:
        raise SimError(f"{p}: not JSON ({e})") from None
    if not isinstance(sims, list) or sorted(s.get("cell") for s in sims) != sorted(logic_cells()):
        raise SimError(f"{p}: not one result for each logic cell {logic_cells()}")
    for s in sims:
        if s.get("corner") != corner_name or not s.get("timing"):
            raise SimError(f"{p}: {s.get('cell')}: wrong corner or no timing")
    return sims


def main(argv=None) -> int:
    """Re-simulate every logic cell at each corner (all cells and corners at
    once, --jobs ngspice processes), write build/resim/<corner>/results.json,
    and print each comparison against the built Liberty (build/lib). The
    tests read the results (`results`) and judge the committed Liberty
    against them; this step fails only when it cannot run."""
    import argparse
    import time
    ap = argparse.ArgumentParser(prog="python3 -m iltri.resim")
    ap.add_argument("--corners", nargs="+", default=["typ", "slow"])
    ap.add_argument("--lib-dir", default=None, help="Liberty folder (default: the build's, build/lib)")
    ap.add_argument("--jobs", type=int, default=JOBS)
    ap.add_argument("--cells", nargs="+", default=None,
                    help="only these cells: written to results_partial.json beside the results, "
                         "which the tests do not read")
    args = ap.parse_args(argv)
    t0 = time.time()
    set_slots(args.jobs)
    cells = args.cells or logic_cells()
    bad_cells = [c for c in cells if c not in logic_cells()]
    if bad_cells:
        raise SystemExit(f"not logic cells: {bad_cells}")
    out_path = results_path if args.cells is None else \
        (lambda cn: results_path(cn).with_name("results_partial.json"))
    items = [(cn, c) for cn in args.corners for c in cells]
    for cn in args.corners:
        p = out_path(cn)
        if p.exists():
            p.unlink()
    with ThreadPoolExecutor(len(items)) as ex:
        sims = dict(zip(items, ex.map(lambda it: simulate(it[1], it[0], args.jobs), items)))
    bad = 0
    for cn in args.corners:
        mine = [sims[(cn, c)] for c in cells]
        out_path(cn).parent.mkdir(parents=True, exist_ok=True)
        out_path(cn).write_text(json.dumps(mine, indent=1))
        path = Path(args.lib_dir or BUILD / "lib") / f"{liberty.library_name(cn)}.lib"
        lib = liberty.read(path)
        for s in mine:
            for r in compare(lib, s):
                bad += not r["ok"]
                print(f"{cn} {s['cell']} {r['what']}: lib {r['lib']} sim {r['sim']} "
                      f"limit {r['limit']:.3g} {'ok' if r['ok'] else 'FAIL'}")
    # the rows are judged by the tests (tests/test_liberty.py), where a listed
    # miss is told from a failure; this step only fails when it cannot run
    print(f"re-simulation: {bad} rows past their limits; wall {time.time() - t0:.0f} s, ngspice CPU "
          f"{sum(cpu_under(BUILD / 'resim' / cn) for cn in args.corners):.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
