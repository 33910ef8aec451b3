"""Liberty characterisation of every cell at the typical and the slow corner
(Iltri specification, sections 3.5, 4.4 and 5), from the project's own ngspice
runs.

Benches. Each arc of a cell's ARCS list sets its input states in turn (ideal
sources, 20 ps edges), then moves its input through a gate: an inverter of
sg13_lv devices, itself driven by a linear ramp, with a capacitor on its
output. The capacitor is found per corner, input pin, edge and index
transition by a fixed-count bisection so that the cell's input sees the index
transition (20-80 %) with the output unloaded; the driver's widths are
scaled per pin and edge (DRV_FACTORS) so that it can reach the smallest index
transition at all. Every run measures that transition again, and where the
output's load moved it more than CAL_TOL away (through the gate-drain
capacitance of the cell's input devices), the capacitor is corrected by
secant steps, at most POINT_TRIES runs; then it fails. Delays are 50 % to
50 %, transitions 20-80 % (the specification's thresholds), each output
loaded by the index load. Energy (ENERGY_DEF): from the start of the input
edge until the end of the run, the charge the cell returns to VSS less half the
charge that enters the moving input pin, times VDD, less C_load * VDD^2 when the
output falls (the load's charge, which a tool counts as switching power).
Over a full input cycle the two edges sum to the energy drawn from VDD less
C_load * VDD^2; per edge, the charge that the input pushes into its gates and
that leaves through either rail is not counted, and charge stored on the
cell's own nodes counts on the edge that dumps it into VSS. On the kit's own
netlist this reproduces the kit's per-edge figures (test_liberty.py);
tabulated once per arc, with the arc's last output. Pin capacitance: charge drawn through an
ideal source ramping the pin (the index's first transition) in the state of
the pin's first arc, over CAP_NS after the edge and after its return, divided
by VDD. Leakage: the DC operating point of each state that an arc leaves behind
(outputs started at the levels the transient left them, and checked to keep
them), as the power of every source: VDD and each input held high, so the
gate leakage drawn through the inputs counts; cell_leakage_power is their mean.

CLI: python3 -m iltri.char [--corners typ slow] [--jobs N] [--commit]
"""
from __future__ import annotations

import argparse
import hashlib
import json
import math
import os
import re
import shutil
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import liberty
from .cells import CELLS, cell_dir, cell_module
from .ngspice import SimError, cell_netlist, corner, header, run
from .spec import BUILD, LIB_DIR, build_dir, pdk_root, spec

KIT_SPICE = Path("libs.ref") / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"

MAX_JOBS = os.cpu_count() or 1  # ngspice processes at once (one thread each); --jobs sets fewer
CAL_TOL = 0.01               # input transition within 1 % of the index value
POINT_TRIES = 6              # runs of one table point at most (driver capacitor steps)
BISECT_STEPS = 14            # driver capacitor search, log scale
CDRV_LOG10 = (-16.5, 3e-12)  # its range: 10^-16.5 F to 3 pF per ns of index transition
DRV_W = {"n": 2.96, "p": 4.48}   # driver inverter widths (um), L 0.13 um, times a factor:
DRV_FACTORS = (1, 2, 4, 8)   # the first whose pin transition with no capacitor is at most
DRV_HEADROOM = 0.9           # this times the smallest index transition (per pin and edge)
EDGE_NS = 0.02               # edges of the ideal sources
PHASE_NS = 1.0               # length of a setup state, plus this per pF of load:
PHASE_NS_PER_PF = 30.0
TMAX_NS = (0.001, 0.02)      # bounds of the largest time step
CAP_NS = 2.0                 # pin charge: window after each edge
LEVEL_TOL = 0.1              # leakage: a DC output level within 10 % of VDD of the transient's
ENERGY_DEF = ("from the start of the input edge until the output has settled: VDD times "
              "(the charge returned to VSS less half the charge into the moving input pin), "
              "less C_load * VDD^2 when the output falls")
SETTLED = 0.002              # an output ends within 0.2 % of its rail
START = 0.01                 # and starts within 1 % of the other (or beyond it)


# --- The cell's area -----------------------------------------------------------

def cell_area(cell: str) -> float:
    """Area (um2) from the prBoundary of build/gds/<cell>.gds."""
    import klayout.db as kdb

    from .tech import LAYERS
    gds = BUILD / "gds" / f"{cell}.gds"
    if not gds.is_file():
        raise FileNotFoundError(f"{gds} (the layout step writes it)")
    ly = kdb.Layout()
    ly.read(str(gds))
    top = ly.cell(cell)
    if top is None:
        raise ValueError(f"{gds}: no cell {cell}")
    li = ly.find_layer(*LAYERS["prBoundary"])
    if li is None:
        raise ValueError(f"{gds}: no prBoundary")
    box = top.dbbox_per_layer(li)
    if box.empty():
        raise ValueError(f"{gds}: empty prBoundary")
    return round(box.width() * box.height(), 6)


# --- Arcs --------------------------------------------------------------------

def inputs(cell: str) -> list[str]:
    return [n for n, d in cell_module(cell).PORTS if d == "input"]


def outputs(cell: str) -> list[str]:
    return [n for n, d in cell_module(cell).PORTS if d == "output"]


def leakage_deck(cell: str, sub: str, corner_name: str, state: dict,
                 levels: dict) -> tuple[str, list[str]]:
    """The DC operating point of a state: inputs held, each output started
    (.nodeset) at the level the transient left it, every source's current."""
    c = corner(corner_name)
    vdd = float(c["vdd_v"])
    ports = [("0" if d == "ground" else "vdd" if d == "power" else f"n_{p.lower()}")
             for p, d in cell_module(cell).PORTS]
    lines = [f"* {cell} {corner_name}: leakage of {state_when(state)}", header(corner_name), sub,
             "Vvdd vdd 0 {vdd}", f"Xdut {' '.join(ports)} {cell}"]
    lines += [f"V_{p} n_{p.lower()} 0 {v * vdd:.6g}" for p, v in state.items()]
    lines.append(".nodeset " + " ".join(f"v(n_{p.lower()})={v:.6g}" for p, v in levels.items()))
    names = ["i_vdd"] + [f"i_{p.lower()}" for p in state] + [f"o_{p.lower()}" for p in levels]
    lines += [".control", "op", "let i_vdd = i(vvdd)"]
    lines += [f"let i_{p.lower()} = i(v_{p.lower()})" for p in state]
    lines += [f"let o_{p.lower()} = v(n_{p.lower()})" for p in levels]
    lines += [f"print {n}" for n in names] + [".endc", ".end"]
    return "\n".join(lines) + "\n", names


def arc_when(cell: str, arc: dict) -> str:
    """The other inputs' values while the arc's input moves (empty for a
    one-input cell: its groups carry no `when`)."""
    st = arc["setup"][-1]
    return "&".join(p if st[p] else f"!{p}" for p in inputs(cell) if p != arc["pin"])


def final_state(cell: str, arc: dict) -> dict:
    st = dict(arc["setup"][-1])
    st[arc["pin"]] = 1 if arc["edge"] == "rise" else 0
    return {p: st[p] for p in inputs(cell)}


def state_when(st: dict) -> str:
    return "&".join(p if v else f"!{p}" for p, v in st.items())


def sense(arc: dict, out_edge: str) -> str:
    return "positive_unate" if out_edge == arc["edge"] else "negative_unate"


# --- Benches -----------------------------------------------------------------

def _pwl(points: list[tuple[float, float]]) -> str:
    return "PWL(" + " ".join(f"{t:.6g}n {v:.6g}" for t, v in points) + ")"


def _levels(values: list[int], starts: list[float], vdd: float, ramp: float) -> list[tuple[float, float]]:
    """Piecewise-linear levels: value k from starts[k], ramps of `ramp` ns."""
    pts = [(0.0, values[0] * vdd)]
    for v_prev, v, t in zip(values, values[1:], starts[1:]):
        if v != v_prev:
            pts += [(t, v_prev * vdd), (t + ramp, v * vdd)]
    return pts


def deck(cell: str, sub: str, corner_name: str, arc: dict, *, slew: float, out: str | None,
         load: float, cdrv: float | None, mode: str, drv: int = 1,
         ports: list | None = None) -> tuple[str, list[str], dict]:
    """One bench. mode 'drive': the arc's input through the driver gate (its
    widths DRV_W times `drv`, cdrv F on its output), the output `out` loaded
    by `load` pF; 'cal': the same, measuring the input transition only;
    'ideal': every input from an ideal source, measuring the pin's charge on
    the edge, on its return and on the edge again, and the output levels left
    behind. `ports` ([(name, direction)] in .SUBCKT order) stands for the
    cell's PORTS, for a subcircuit that is not an Iltri cell (drive and cal
    modes)."""
    c = corner(corner_name)
    vdd = float(c["vdd_v"])
    ports = ports or cell_module(cell).PORTS
    ins = [n for n, d in ports if d == "input"]
    pin, edge = arc["pin"], arc["edge"]
    seq = {p: [s[p] for s in arc["setup"]] for p in ins}
    seq[pin].append(1 if edge == "rise" else 0)
    # each setup state lasts PHASE_NS, longer when the driven pin moves at its start
    starts_e = [0.0]
    for k in range(1, len(seq[pin])):
        moved = mode != "ideal" and seq[pin][k - 1] != seq[pin][k - 2] if k > 1 else False
        starts_e.append(starts_e[-1] + PHASE_NS + PHASE_NS_PER_PF * load
                        + (4.0 * slew if moved else 0.0))
    t_e = starts_e[-1]
    lines = [f"* {cell} {corner_name}: {pin} {edge}, mode {mode}", header(corner_name), sub,
             "Vvdd vdd 0 {vdd}", "Vvss vss 0 0"]
    # VSS through its own source; the driven pin through a 0 V source (its charge)
    sense = mode != "ideal"
    nodes = [("vss" if d == "ground" else "vdd" if d == "power"
              else f"n_{p.lower()}_c" if sense and p == pin else f"n_{p.lower()}")
             for p, d in ports]
    lines.append(f"Xdut {' '.join(nodes)} {cell}")
    if sense:
        lines.append(f"Vpin n_{pin.lower()} n_{pin.lower()}_c 0")
    meas: list[str] = []
    m_lines: list[str] = []
    for p in ins:
        vals = seq[p] if p == pin else seq[p] + [seq[p][-1]]
        if p == pin and mode != "ideal":
            continue
        pts = _levels(vals, starts_e, vdd, EDGE_NS)
        t_r, t_f = t_e + CAP_NS, t_e + 2 * CAP_NS
        if p == pin:       # ideal mode: the edge, its return, the edge again
            ramp = slew / 0.6
            v0, v1 = vals[-2] * vdd, vals[-1] * vdd
            pts = _levels(vals, starts_e, vdd, EDGE_NS)[:-2] + [
                (t_e, v0), (t_e + ramp, v1), (t_r, v1), (t_r + ramp, v0), (t_f, v0), (t_f + ramp, v1)]
        lines.append(f"V_{p} n_{p.lower()} 0 {_pwl(pts)}")
    info = {"t_e": t_e, "vdd": vdd}
    if mode == "ideal":
        stop = t_f + CAP_NS
        m_lines += [f".meas tran q_edge integ i(v_{pin.lower()}) from={t_e:.6g}n to={t_r:.6g}n",
                    f".meas tran q_back integ i(v_{pin.lower()}) from={t_r:.6g}n to={t_f:.6g}n"]
        meas += ["q_edge", "q_back"]
        for p in [n for n, d in ports if d == "output"]:
            m_lines.append(f".meas tran o_{p.lower()} find v(n_{p.lower()}) at={stop:.6g}n")
            meas.append(f"o_{p.lower()}")
        info.update(stop=stop, final=final_state(cell, arc))
    else:
        # the driver: its input is the inverse of the pin's levels, with the
        # measured edge (and the earlier ones) ramped over slew / 0.6 (0-100 %)
        ramp = slew / 0.6
        inv = [1 - v for v in seq[pin]]
        lines += ["Vdrv vdrv 0 {vdd}",
                  f"Vdin din 0 {_pwl(_levels(inv, starts_e, vdd, ramp))}",
                  f"Xdrvp n_{pin.lower()} din vdrv vdrv sg13_lv_pmos w={DRV_W['p'] * drv:.6g}u "
                  "l=0.13u ng=1 m=1",
                  f"Xdrvn n_{pin.lower()} din 0 0 sg13_lv_nmos w={DRV_W['n'] * drv:.6g}u "
                  "l=0.13u ng=1 m=1",
                  f"Cdrv n_{pin.lower()} 0 {cdrv:.6e}"]
        np_ = f"n_{pin.lower()}"
        lo, hi = 0.2 * vdd, 0.8 * vdd
        a, b = (lo, hi) if edge == "rise" else (hi, lo)
        m_lines.append(f".meas tran s_in trig v({np_}) val={a:.6g} {edge}=1 td={t_e:.6g}n "
                       f"targ v({np_}) val={b:.6g} {edge}=1 td={t_e:.6g}n")
        meas.append("s_in")
        if mode == "cal":
            stop = t_e + slew / 0.6 + 8.0 * slew + 0.5
        else:
            oe = dict(arc["outputs"])[out]
            no = f"n_{out.lower()}"
            stop = t_e + 1.0 + 4.0 * slew + 40.0 * load
            lines.append(f"Cload {no} 0 {load:.6g}p")
            a2, b2 = (lo, hi) if oe == "rise" else (hi, lo)
            m_lines += [
                f".meas tran d_out trig v({np_}) val={vdd / 2:.6g} {edge}=1 td={t_e:.6g}n "
                f"targ v({no}) val={vdd / 2:.6g} {oe}=1 td={t_e:.6g}n",
                f".meas tran s_out trig v({no}) val={a2:.6g} {oe}=1 td={t_e:.6g}n "
                f"targ v({no}) val={b2:.6g} {oe}=1 td={t_e:.6g}n",
                f".meas tran v_start find v({no}) at={t_e:.6g}n",
                f".meas tran v_end find v({no}) at={stop:.6g}n",
                f".meas tran q_vss integ i(vvss) from={t_e:.6g}n to={stop:.6g}n",
                f".meas tran q_pin integ i(vpin) from={t_e:.6g}n to={stop:.6g}n"]
            meas += ["d_out", "s_out", "v_start", "v_end", "q_vss", "q_pin"]
            info.update(out_edge=oe)
        info.update(stop=stop)
    lines += m_lines
    # largest step: a fifteenth of the faster of the input edge and the output's
    # expected transition (about 17 ps + 4 ps per fF)
    tmax = (slew if mode == "cal" else min(slew, 0.017 + 4.0 * load)) / 15.0
    # ideal mode: the pin charge needs the finest steps over the edges
    tmax = min(max(tmax, TMAX_NS[0]), TMAX_NS[1]) if mode != "ideal" else TMAX_NS[0]
    lines.append(".option method=gear")
    lines.append(f".tran {tmax:.4g}n {info['stop'] + 0.1:.6g}n 0 {tmax:.4g}n")
    lines.append(".end")
    return "\n".join(lines) + "\n", meas, info


# --- Jobs --------------------------------------------------------------------

class Char:
    """The characterisation of a set of cells at one corner."""

    def __init__(self, corner_name: str, jobs: int, root: Path | None = None):
        self.corner = corner_name
        self.jobs = max(1, jobs)
        self.root = Path(root) if root else build_dir("char", corner_name)
        self.lib = spec()["liberty"]

    def _pool(self, fn, items):
        with ThreadPoolExecutor(self.jobs) as ex:
            return list(ex.map(fn, items))

    # driver for (pin, edge): width factor; its capacitor for (pin, edge,
    # slew): fixed-count bisection; both cached
    def calibrate(self, cell: str, sub: str, arcs: list[dict],
                  ports: list | None = None) -> tuple[dict, dict]:
        key_arcs = {}
        for a in arcs:
            key_arcs.setdefault((a["pin"], a["edge"]), a)
        first_out = {k: a["outputs"][0][0] for k, a in key_arcs.items()}
        work = [(k, s) for k in key_arcs for s in self.lib["index_1_input_transition_ns"]]
        # the cache holds while every calibration deck (at a reference C) is unchanged
        h = hashlib.sha256(f"{CDRV_LOG10} {BISECT_STEPS} {DRV_FACTORS} {DRV_HEADROOM}".encode())
        for (pin, edge), slew in work:
            h.update(deck(cell, sub, self.corner, key_arcs[(pin, edge)], slew=slew,
                          out=first_out[(pin, edge)], load=0.0, cdrv=1e-15, mode="cal",
                          ports=ports)[0].encode())
        digest = h.hexdigest()
        cache = self.root / cell / "drivers.json"
        if cache.is_file():
            data = json.loads(cache.read_text())
            if data.get("digest") == digest:
                return ({tuple(k.split(":")[:2]) + (float(k.split(":")[2]),): v
                         for k, v in data["cdrv"].items()},
                        {tuple(k.split(":")): v for k, v in data["drv"].items()})

        def strength(key):
            """The first factor of DRV_FACTORS with which the driver, with the
            least capacitor, gives the pin at most DRV_HEADROOM times the
            smallest index transition (a large input needs a stronger gate)."""
            pin, edge = key
            slew = min(self.lib["index_1_input_transition_ns"])
            for f in DRV_FACTORS:
                d, meas, _ = deck(cell, sub, self.corner, key_arcs[key], slew=slew,
                                  out=first_out[key], load=0.0, cdrv=10 ** CDRV_LOG10[0],
                                  mode="cal", drv=f, ports=ports)
                r = run(d, self.root / cell / "cal" / f"{pin}_{edge}_drv{f}", meas)
                if abs(r["s_in"]) * 1e9 <= DRV_HEADROOM * slew:
                    return f
            raise SimError(f"{cell}: {pin} {edge}: no driver of {DRV_FACTORS} x DRV_W reaches "
                           f"{DRV_HEADROOM} x {slew} ns")

        drv = dict(zip(key_arcs, self._pool(strength, list(key_arcs))))

        def search(item):
            (pin, edge), slew = item
            lo, hi = CDRV_LOG10[0], math.log10(CDRV_LOG10[1] * slew)
            for step in range(BISECT_STEPS):
                mid = (lo + hi) / 2
                d, meas, _ = deck(cell, sub, self.corner, key_arcs[(pin, edge)], slew=slew,
                                  out=first_out[(pin, edge)], load=0.0, cdrv=10 ** mid, mode="cal",
                                  drv=drv[(pin, edge)], ports=ports)
                r = run(d, self.root / cell / "cal" / f"{pin}_{edge}_{slew}" / f"s{step:02d}", meas)
                if abs(r["s_in"]) * 1e9 < slew:
                    lo = mid
                else:
                    hi = mid
            return 10 ** ((lo + hi) / 2)

        vals = self._pool(search, work)
        out = {(k[0], k[1], s): v for (k, s), v in zip(work, vals)}
        cache.parent.mkdir(parents=True, exist_ok=True)
        cache.write_text(json.dumps({"digest": digest,
                                     "cdrv": {f"{p}:{e}:{s}": v for (p, e, s), v in out.items()},
                                     "drv": {f"{p}:{e}": v for (p, e), v in drv.items()}},
                                    indent=1))
        return out, drv

    def cell(self, cell: str) -> dict:
        m = cell_module(cell)
        data = {"name": cell, "kind": m.KIND, "ports": m.PORTS, "area": cell_area(cell),
                "function": getattr(m, "FUNCTION", {})}
        arcs = getattr(m, "ARCS", [])
        if m.KIND != "logic":
            return data
        if not arcs:
            raise SimError(f"{cell}: a logic cell with no ARCS")
        sub, note = cell_netlist(cell, self.corner)
        data["netlist"] = note
        cdrv, drv = self.calibrate(cell, sub, arcs)
        i1, i2 = self.lib["index_1_input_transition_ns"], self.lib["index_2_output_load_pf"]
        work = [(k, out, i, j) for k, a in enumerate(arcs) for out, _ in a["outputs"]
                for i in range(len(i1)) for j in range(len(i2))]
        res = dict(zip(work, self._pool(
            lambda w: self.point(cell, sub, arcs[w[0]], cdrv, drv, w[1], w[2], w[3],
                                 tag=f"arc{w[0]:02d}_{arcs[w[0]]['pin']}_{w[1]}"), work)))
        ideal = self._pool(lambda k: self._ideal(cell, sub, arcs, k), range(len(arcs)))
        data.update(assemble(cell, arcs, res, ideal, len(i1), len(i2)))
        return data

    def point(self, cell: str, sub: str, a: dict, cdrv: dict, drv: dict, out: str, i: int,
              j: int, tag: str, ports: list | None = None) -> dict:
        """One table point of arc `a` (index transition i, load j), output
        `out`: the driver's capacitor from the calibration (no load); where
        the output's load moves the pin's transition (through the gate-drain
        capacitance) past CAL_TOL, secant steps on C, POINT_TRIES runs in all,
        the first with the slope of the calibration between this index
        transition and its neighbour."""
        i1, i2 = self.lib["index_1_input_transition_ns"], self.lib["index_2_output_load_pf"]
        slew, load = i1[i], i2[j]
        rd0 = self.root / cell / tag / f"p{i}{j}"
        key = (a["pin"], a["edge"])
        ii = i + 1 if i + 1 < len(i1) else i - 1
        slope = (i1[ii] - slew) / (cdrv[key + (i1[ii],)] - cdrv[key + (slew,)])   # ns / F
        cs, fs = [cdrv[key + (slew,)]], []
        for n in range(POINT_TRIES):
            if n == 1:
                cs.append(cs[0] - fs[0] / slope)
            elif n > 1:
                c0, c1, f0, f1 = cs[-2], cs[-1], fs[-2], fs[-1]
                cs.append(c1 - f1 * (c1 - c0) / (f1 - f0) if f1 != f0 else c1)
            cs[-1] = max(cs[-1], 10 ** CDRV_LOG10[0])
            d, meas, info = deck(cell, sub, self.corner, a, slew=slew, out=out, load=load,
                                 cdrv=cs[-1], mode="drive", drv=drv[key], ports=ports)
            rd = rd0 if n == 0 else rd0 / f"try{n}"
            r = run(d, rd, meas)
            fs.append(abs(r["s_in"]) * 1e9 - slew)
            if abs(fs[-1]) <= CAL_TOL * slew:
                break
        return check_point(r, info, slew, load, rd)

    def _ideal(self, cell, sub, arcs, k):
        slew = self.lib["index_1_input_transition_ns"][0]
        d, meas, info = deck(cell, sub, self.corner, arcs[k], slew=slew, out=None, load=0.0,
                             cdrv=None, mode="ideal")
        r = run(d, self.root / cell / f"ideal{k:02d}", meas)
        vdd = info["vdd"]
        levels = {p: r[f"o_{p.lower()}"] for p in outputs(cell)}
        d, names = leakage_deck(cell, sub, self.corner, info["final"], levels)
        op = run(d, self.root / cell / f"leak{k:02d}", names)
        for p, v in levels.items():   # the operating point kept the state
            if abs(op[f"o_{p.lower()}"] - v) > LEVEL_TOL * vdd:
                raise SimError(f"{cell} leak{k:02d}: {p} at {op[f'o_{p.lower()}']:.4g} V in DC, "
                               f"{v:.4g} V after the transient: the state did not hold")
        power = -vdd * op["i_vdd"] - sum(vdd * op[f"i_{p.lower()}"]
                                         for p, v in info["final"].items() if v)
        return {"q_edge": r["q_edge"], "q_back": r["q_back"], "vdd": vdd,
                "leak_pw": power * 1e12, "final": info["final"]}


def check_point(r: dict, info: dict, slew: float, load: float, where) -> dict:
    """Figures of one run, after the checks that make it usable."""
    vdd = info["vdd"]
    s_in = abs(r["s_in"]) * 1e9
    if abs(s_in - slew) > CAL_TOL * slew:
        raise SimError(f"{where}: input transition {s_in:.5g} ns, index {slew} ns "
                       f"(more than {CAL_TOL:.0%} off)")
    rise = info["out_edge"] == "rise"
    v0, v1 = (0.0, vdd) if rise else (vdd, 0.0)
    # a floating precharged node may start beyond its rail (coupling): one-sided
    started = r["v_start"] <= START * vdd if rise else r["v_start"] >= (1 - START) * vdd
    if not started or abs(r["v_end"] - v1) > SETTLED * vdd:
        raise SimError(f"{where}: output from {r['v_start']:.4g} V to {r['v_end']:.4g} V, "
                       f"not a settled {info['out_edge']}")
    # ENERGY_DEF; i(vvss) > 0: into VSS; i(vpin) > 0: into the pin
    energy = vdd * (r["q_vss"] - r["q_pin"] / 2) * 1e12 - (0.0 if rise else load * vdd * vdd)  # pJ
    return {"delay": r["d_out"] * 1e9, "slew": abs(r["s_out"]) * 1e9, "energy": energy}


def assemble(cell: str, arcs: list[dict], res: dict, ideal: list[dict], n1: int, n2: int) -> dict:
    """Liberty figures of a logic cell from its runs."""
    def grid(k, out, what):
        return [[res[(k, out, i, j)][what] for j in range(n2)] for i in range(n1)]

    # arcs with the same output, input and condition (a static cell's rise
    # and fall of one input) share one timing and one internal_power group
    timing, power = {}, {}

    def group(groups, key, head, tables):
        g = groups.setdefault(key, dict(head, tables={}))
        if any(g[k] != v for k, v in head.items()) or set(g["tables"]) & set(tables):
            raise SimError(f"{cell}: arcs {key} clash (sense or a table twice)")
        g["tables"].update(tables)

    for k, a in enumerate(arcs):
        w = arc_when(cell, a)
        for out, oe in a["outputs"]:
            group(timing, (out, a["pin"], w),
                  {"pin": out, "related": a["pin"], "when": w, "sense": sense(a, oe)},
                  {f"cell_{oe}": grid(k, out, "delay"), f"{oe}_transition": grid(k, out, "slew")})
        out, oe = a["outputs"][-1]
        group(power, (out, a["pin"], w), {"pin": out, "related": a["pin"], "when": w},
              {f"{oe}_power": grid(k, out, "energy")})
    caps, leak = {}, {}
    for a, r in zip(arcs, ideal):
        if a["pin"] not in caps:
            c_edge = abs(r["q_edge"]) / r["vdd"] * 1e12
            c_back = abs(r["q_back"]) / r["vdd"] * 1e12
            caps[a["pin"]] = (c_edge, c_back) if a["edge"] == "rise" else (c_back, c_edge)
        leak.setdefault(state_when(r["final"]), r["leak_pw"])
    missing = [p for p in inputs(cell) if p not in caps]
    if missing:
        raise SimError(f"{cell}: no arc drives input(s) {missing}: no capacitance")
    return {"timing": list(timing.values()), "power": list(power.values()), "caps": caps,
            "leakage": list(leak.items())}


# --- Energy checks ------------------------------------------------------------

def energy_errors(lib: liberty.Group) -> list[str]:
    """Every internal_power table value of every cell must be >= 0 (an energy
    of a switching event under ENERGY_DEF); a cell with timing groups but no
    internal_power table, or a table that cannot be read, is an error too."""
    errors = []
    cells = lib.find("cell")
    if not cells:
        return ["no cell in the library"]
    for cg in cells:
        name = cg.args[0]
        n_tables = n_timing = 0
        for p in cg.find("pin"):
            n_timing += len(p.find("timing"))
            for g in p.find("internal_power"):
                for kind in ("rise_power", "fall_power"):
                    for t in g.find(kind):
                        n_tables += 1
                        try:
                            vals = [v for row in liberty.table(t).values for v in row]
                        except liberty.LibertyError as e:
                            errors.append(f"{name}/{p.args[0]} {kind}: {e}")
                            continue
                        bad = [v for v in vals if not v >= 0.0]
                        if bad:
                            errors.append(f"{name}/{p.args[0]} from {g.attrs.get('related_pin')} "
                                          f"when {g.attrs.get('when', '')!r} {kind}: "
                                          f"{len(bad)} values below 0 (least {min(bad)})")
        if n_timing and not n_tables:
            errors.append(f"{name}: timing groups but no internal_power table")
    return errors


def kit_subckt(name: str) -> str:
    """The .subckt of a standard cell from the kit's own SPICE netlist."""
    path = pdk_root() / KIT_SPICE
    if not path.is_file():
        raise SimError(f"kit netlist not found: {path}")
    m = re.search(rf"^\.subckt\s+{re.escape(name)}\s.*?^\.ends\b", path.read_text(),
                  re.M | re.S | re.I)
    if not m:
        raise SimError(f"{path}: no subcircuit {name}")
    return m.group(0) + "\n"


# --- Files -------------------------------------------------------------------

def comment(corner_name: str, notes: list[str]) -> list[str]:
    c = corner(corner_name)
    s = spec()["liberty"]
    blk = spec()["block"]["sdc"]
    return [
        f"Iltri library, corner {corner_name}: {c['model_lib']} {c['section']}, "
        f"{c['vdd_v']} V, {c['temp_c']} C (Iltri specification, section 5).",
        "Written by the project's characteriser from its own ngspice runs;",
        "regenerate with: python3 -m iltri.char --commit",
        *[f"Netlist: {n}." for n in sorted(set(notes))],
        f"Delays {s['delay_threshold_pct']} % to {s['delay_threshold_pct']} %, transitions "
        f"{s['slew_threshold_pct'][0]}-{s['slew_threshold_pct'][1]} %; each input driven through "
        "an sg13_lv inverter (widths scaled per pin so that it reaches the smallest index "
        "transition) whose load is set by bisection (and per table point, where the "
        "output's load moves the pin, by secant steps) so that the pin sees the index "
        f"transition within {CAL_TOL:.0%}.",
        f"internal_power: energy (pJ) {ENERGY_DEF}; the two edges of an input cycle sum to "
        "the energy drawn from VDD less C_load * VDD^2. Written once per arc, with its last "
        "output (XT/XF timing arcs carry no energy of their own).",
        "Pin capacitance: charge through an ideal source ramping the pin / VDD. Leakage: the "
        "power of VDD and of the inputs held high at the DC operating point of each state "
        "that an arc leaves; cell_leakage_power is the mean of the states listed.",
        "Area: width x height of the cell's prBoundary.",
        f"The Verilog view's specify delays come from the typical corner's tables, read at "
        f"{blk['input_transition_ns']} ns and {blk['output_load_pf']} pF.",
    ]


def fragment_path(cell: str, corner_name: str, committed: bool = False) -> Path:
    base = cell_dir(cell) if committed else BUILD / "views" / cell
    return base / f"{cell}__{corner_name}.lib"


def lib_path(corner_name: str, committed: bool = False) -> Path:
    base = LIB_DIR if committed else BUILD / "lib"
    return base / f"{liberty.library_name(corner_name)}.lib"


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python3 -m iltri.char", description=__doc__.split("\n")[0])
    ap.add_argument("--corners", nargs="+", default=["typ", "slow"])
    ap.add_argument("--jobs", type=int, default=MAX_JOBS)
    ap.add_argument("--cells", nargs="+", default=CELLS)
    ap.add_argument("--commit", action="store_true",
                    help="copy the generated files to cells/<name>/ and lib/")
    args = ap.parse_args(argv)
    t0 = time.time()
    for cn in args.corners:
        ch = Char(cn, args.jobs)
        frags, notes = [], []
        for cell in args.cells:
            t1 = time.time()
            data = ch.cell(cell)
            text = liberty.cell_text(data)
            liberty.parse(liberty.header(cn, []) + text + "}\n")   # must read back
            p = fragment_path(cell, cn)
            p.parent.mkdir(parents=True, exist_ok=True)
            p.write_text(text)
            frags.append(text)
            if "netlist" in data:
                notes.append(f"{cell}: {data['netlist']}")
            print(f"{cn} {cell}: {time.time() - t1:.0f} s", flush=True)
        out = lib_path(cn)
        out.parent.mkdir(parents=True, exist_ok=True)
        out.write_text(liberty.library_text(cn, comment(cn, notes), frags))
        liberty.read(out)
        print(f"wrote {out}", flush=True)
        if args.commit:
            LIB_DIR.mkdir(exist_ok=True)
            shutil.copyfile(out, lib_path(cn, committed=True))
            for cell in args.cells:
                shutil.copyfile(fragment_path(cell, cn), fragment_path(cell, cn, committed=True))
    print(f"characterisation wall time {time.time() - t0:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
