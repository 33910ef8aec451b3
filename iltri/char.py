"""Liberty characterisation of every cell at the typical and the slow corner
(Iltri specification, sections 3.5, 4.4 and 5), from the project's own ngspice
runs, on the kit's 7x7 index points (the load points scaled by the cell's
drive, as the kit's tables are).

Benches. The arcs of a cell's ARCS list are grouped into runs (`runs_of`): a
run sets input states in turn and measures each of its arcs at the step where
that arc's input moves (a DR-SLG gate's evaluate and precharge of one code
share a run; every arc sees the same input states before its edge as on a run
of its own, but an input that another arc of the run measures moves through
its gate at the run's transition in every state change, where a run of its
own would move it by a 20 ps ideal edge; in a comparison run of 2026-12-17
(gear, trtol 0.05) the SLG gate's PC->XF delay at 2.5074 ns and 0.001 pF was
360.7 ps with its arc alone and 350.6 ps in the shared run). Every input that
an arc of the run moves comes through a gate of its own: an inverter of
sg13_lv devices driven by a linear ramp, with a capacitor on its output; the
other inputs come from ideal sources (20 ps edges). The
capacitor of each (input, edge, index transition) is found by a search of a
fixed number of rounds (`Char.calibrate`) so that the input sees the index
transition (20-80 %) with the outputs unloaded; the driver's widths are scaled
per pin and edge (DRV_FACTORS) so that it can reach the smallest index
transition at all. One ngspice process serves all the points of a run at one
index transition (each output at each load): the netlist is read once and
each point alters the waveforms, capacitors and loads (`Bench`). Every point
measures the input transitions again, and where the output's load moved one
more than CAL_TOL away (through the gate-drain capacitance of the cell's input
devices), that capacitor is corrected by secant steps, at most POINT_TRIES
runs; then it fails. Time steps follow ngspice's truncation-error control
with TRTOL (much tighter than its default), so that quiet setup states take
few steps and the edges many. A setup state lasts PHASE_NS plus
PHASE_NS_PER_PF per pF of load (over the drive); a point whose output had not
settled before its edge or at the end of its span (a weak output, such as the
stage controller's PC through its stacked pull-down at the slow corner) runs
again with that load part doubled, SETTLE_DOUBLINGS times at most. Delays
are 50 % to 50 %, transitions 20-80 % (the specification's thresholds), the measured output loaded by the index
load and the cell's other outputs unloaded, except the dynamic nodes of a
dynamic cell (liberty.detector_pins: a DR-SLG gate's XT and XF), which carry
the stated load of a completion detector wherever they are not the measured
output (liberty.detector_load: slg.DETECTOR_LOAD_FACTOR (5) times the input
capacitance of iltri_cd_x1's pin on that node, the detector and its wire, from
iltri_cd_x1's own fragment of the same corner, which this step therefore makes
first); a dynamic node's own tables run on its detector index
(liberty.detector_index: the template's load points scaled to end at the
stated load, which is its max_capacitance), Iltri specification, section 3.5.
The settling windows of a bench scale with load / drive; a cell whose
output stage is weaker than an inverter of its drive states how many times
longer its output takes to settle (SETTLE_FACTOR in its file; iltri_cd_x1,
whose S falls through two NMOS in series, states 3).
Energy (ENERGY_DEF): from the start
of the input edge until the output has settled, the charge the cell returns to
VSS less half the charge that enters the moving input pin, times VDD, less
C_load * VDD^2 of each loaded output that falls (the load's charge, which a
tool counts as switching power). Over a full input cycle the two edges sum to the energy
drawn from VDD less C_load * VDD^2; per edge, the charge that the input pushes
into its gates and that leaves through either rail is not counted, and charge
stored on the cell's own nodes counts on the edge that dumps it into VSS. On
the kit's own netlist this reproduces the kit's per-edge figures
(test_liberty.py); tabulated once per arc, with the arc's last output. Pin
capacitance: charge drawn through an ideal source ramping the pin (the
index's first transition) in the state of the pin's first arc, over CAP_NS
after the edge and after its return, divided by VDD. Leakage: the DC
operating point of each state that an arc leaves behind (outputs started at
the levels the transient left them, and checked to keep them), as the power
of every source: VDD and each input held high, so the gate leakage drawn
through the inputs counts; cell_leakage_power is their mean.

CLI: python3 -m iltri.char [--corners typ slow] [--jobs N] [--cells ...] [--commit]
(with --cells naming some cells, the library files take every other cell's
fragment from its own last run: build/views for build/lib, the committed
fragment for lib/).

A state-holding cell (INTERNAL_NODES, STATETABLE, STATE_FUNCTION and
next_state in its file): each arc carries its own `when` on pins and
internal nodes (`arc_when`); its Liberty has the statetable, an internal pin
per node and the outputs' state_function; each leakage state names the held
state after the arc's sequence (`arc_held`, by the cell's next_state),
checked on the extracted netlist, whose nets of the internal nodes are found
by matching it to the schematic's CDL (`internal_nets`).
"""
from __future__ import annotations

import argparse
import hashlib
import itertools
import json
import math
import re
import shutil
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import fresh, liberty, slg
from .cells import CELLS, cell_dir, cell_module
from .ngspice import SimError, cell_netlist, corner, cpu_under, header, run, set_slots
from .spec import BUILD, LIB_DIR, build_dir, cores, pdk_root, spec

KIT_SPICE = Path("libs.ref") / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"

MAX_JOBS = cores()              # ngspice processes at once (one thread each); --jobs sets fewer
CAL_TOL = 0.01               # input transition within 1 % of the index value
POINT_TRIES = 6              # runs of one table point at most (driver capacitor steps)
SETTLE_DOUBLINGS = 2         # a point whose output has not settled (before its edge, or at the
                             # end of its span) runs again with the load's settling time doubled,
                             # at most this many times (then it fails)
CAL_ROUNDS = 10              # driver capacitor search: rounds at most (one process each)
CAL_GUESS_F_PER_NS = 0.9e-12 # its first guess: this times the index transition
CDRV_LOG10 = (-16.5,)        # the least driver capacitor: 10^-16.5 F
DRV_W = {"n": 2.96, "p": 4.48}   # driver inverter widths (um), L 0.13 um, times a factor:
DRV_FACTORS = (1, 2, 4, 8)   # the first whose pin transition with no capacitor is at most
DRV_HEADROOM = 0.9           # this times the smallest index transition (per pin and edge)
EDGE_NS = 0.02               # edges of the ideal sources
PHASE_NS = 1.0               # length of a setup state, plus this per pF of load:
PHASE_NS_PER_PF = 30.0
METHOD = "trap"                # trapezoidal integration: as accurate here as gear at the same
                              # TRTOL (within the regen limits on the SLG gate), a third fewer steps
RELTOL = None                # (None: the header's)
TRTOL = 0.1                  # ngspice's truncation-error factor (default 7): time steps
TSTEP_NS = 0.01              # follow the waveforms' curvature, so that quiet setup states
TMAX_NS = 0.3                # take few steps and the edges many; the largest step
IDEAL_TMAX_NS = 0.01         # the ideal-source (pin charge) runs' largest step
CAP_NS = 2.0                 # pin charge: window after each edge
LEVEL_TOL = 0.1              # leakage: a DC output level within 10 % of VDD of the transient's
ENERGY_DEF = ("from the start of the input edge until the output has settled: VDD times "
              "(the charge returned to VSS less half the charge into the moving input pin), "
              "less C_load * VDD^2 of each loaded output that falls (a dynamic node's "
              "detector load included)")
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
                 levels: dict, internal: dict | None = None) -> tuple[str, list[str]]:
    """The DC operating point of a state: inputs held, each output started
    (.nodeset) at the level the transient left it, and each internal node of
    `internal` ({node: (net in the subcircuit, level)}, a state-holding
    cell's held state) likewise; every source's current."""
    c = corner(corner_name)
    vdd = float(c["vdd_v"])
    internal = internal or {}
    ports = [("0" if d == "ground" else "vdd" if d == "power" else f"n_{p.lower()}")
             for p, d in cell_module(cell).PORTS]
    lines = [f"* {cell} {corner_name}: leakage of {state_when(state)}", header(corner_name), sub,
             "Vvdd vdd 0 {vdd}", f"Xdut {' '.join(ports)} {cell}"]
    lines += [f"V_{p} n_{p.lower()} 0 {v * vdd:.6g}" for p, v in state.items()]
    lines.append(".nodeset " + " ".join([f"v(n_{p.lower()})={v:.6g}" for p, v in levels.items()]
                                        + [f"v(xdut.{net})={v:.6g}" for net, v in internal.values()]))
    names = (["i_vdd"] + [f"i_{p.lower()}" for p in state] + [f"o_{p.lower()}" for p in levels]
             + [f"h_{n.lower()}" for n in internal])
    lines += [".control", "op", "let i_vdd = i(vvdd)"]
    lines += [f"let i_{p.lower()} = i(v_{p.lower()})" for p in state]
    lines += [f"let o_{p.lower()} = v(n_{p.lower()})" for p in levels]
    lines += [f"let h_{n.lower()} = v(xdut.{net})" for n, (net, _) in internal.items()]
    lines += [f"print {n}" for n in names] + [".endc", ".end"]
    return "\n".join(lines) + "\n", names


def arc_when(cell: str, arc: dict) -> str:
    """The arc's Liberty condition: its own `when` where the arc gives one
    (a state-holding cell's condition on pins and internal nodes; "" for an
    arc that holds in every state), else the other inputs' values while the
    arc's input moves (empty for a one-input cell: its groups carry no
    `when`)."""
    if arc.get("when") is not None:
        w = arc["when"].strip()
        names = set(inputs(cell)) | set(internal_nodes(cell))
        for t in (w.split("&") if w else []):
            n = t.strip().lstrip("!")
            if n not in names or n == arc["pin"]:
                raise SimError(f"{cell}: arc {arc['pin']} {arc['edge']}: when term {t!r} is not "
                               "another input or an internal node")
        return w
    st = arc["setup"][-1]
    return "&".join(p if st[p] else f"!{p}" for p in inputs(cell) if p != arc["pin"])


# --- A state-holding cell's internal nodes ----------------------------------------

def internal_nodes(cell: str) -> list[str]:
    """The cell's internal nodes named in its state table (INTERNAL_NODES);
    none for a cell without one."""
    return list(getattr(cell_module(cell), "INTERNAL_NODES", []) or [])


def held_nodes(cell: str, states: list[dict]) -> dict:
    """The internal nodes' values after the input states in turn, by the
    cell's `next_state` (its state table iterated), from every start state:
    they must agree (the sequence sets the held state), else SimError. {}
    for a cell without internal nodes."""
    nodes = internal_nodes(cell)
    if not nodes:
        return {}
    m = cell_module(cell)
    order = list(m.STATETABLE["inputs"])
    ends = set()
    for start in itertools.product((0, 1), repeat=len(nodes)):
        cur = tuple(start)
        for st in states:
            cur = tuple(int(v) for v in m.next_state(*[st[p] for p in order], *cur))
        ends.add(cur)
    if len(ends) != 1:
        raise SimError(f"{cell}: the input states {states} leave the internal nodes "
                       f"{nodes} in {sorted(ends)} depending on the start: no held state")
    return dict(zip(nodes, ends.pop()))


def arc_held(cell: str, arc: dict) -> dict:
    """The internal nodes after an arc's sequence (its setup states, then
    its edge): the held state whose leakage the arc's state is."""
    ins = inputs(cell)
    return held_nodes(cell, [{p: s[p] for p in ins} for s in arc["setup"]] + [final_state(cell, arc)])


_SI = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


def _si(text: str) -> float:
    m = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text.strip())
    if not m:
        raise SimError(f"not a number: {text!r}")
    return float(m.group(1)) * _SI[m.group(2)]


def _mos_devices(lines: list[str]) -> list[tuple]:
    """(model, (d, g, s, b), W nm, L nm) of each MOS line (M or X) of a subcircuit body."""
    out = []
    for line in lines:
        tok = line.split()
        if not tok or tok[0][0] in "*." or tok[0][0].upper() not in "MX":
            continue
        if len(tok) < 6 or not tok[5].startswith("sg13_lv_"):
            raise SimError(f"device line not understood: {line!r}")
        par = dict(t.split("=", 1) for t in tok[6:] if "=" in t)
        out.append((tok[5], tuple(tok[1:5]), round(_si(par["w"]) * 1e9), round(_si(par["l"]) * 1e9)))
    return out


def _subckt_lines(text: str, name: str) -> tuple[list[str], list[str]]:
    """Ports and body lines of .subckt `name` (continuation lines joined)."""
    joined = []
    for line in text.splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    ports, body, inside = None, [], False
    for line in joined:
        tok = line.split()
        if tok and tok[0].lower() == ".subckt" and len(tok) > 1 and tok[1] == name:
            ports, inside = tok[2:], True
        elif tok and tok[0].lower() == ".ends" and inside:
            inside = False
        elif inside:
            body.append(line)
    if ports is None:
        raise SimError(f"no .subckt {name}")
    return ports, body


def _net_classes(ports: list[str], devices: list[tuple], rounds: int) -> dict:
    """Colour refinement of a netlist's nets: ports by name, every other net
    by its devices (model, W, L, terminal) and the classes of their other
    terminals, `rounds` times."""
    nets = {n for _, t, _, _ in devices for n in t} | set(ports)
    col = {n: (f"port:{n}" if n in ports else "net") for n in nets}
    for _ in range(rounds):
        sig = {n: [] for n in nets}
        for model, (d, g, s, b), w, l in devices:
            sd = tuple(sorted((col[d], col[s])))
            key = (model, w, l, col[g], sd, col[b])
            sig[g].append(("g",) + key)
            sig[d].append(("sd",) + key)
            sig[s].append(("sd",) + key)
            sig[b].append(("b",) + key)
        col = {n: hashlib.sha1(repr((col[n], sorted(sig[n]))).encode()).hexdigest()[:16]
               if not col[n].startswith("port:") else col[n] for n in nets}
    return col


def internal_nets(cell: str, sub: str, cdl: Path | None = None) -> dict:
    """{internal node: its net in the extracted subcircuit `sub`} for each of
    the cell's INTERNAL_NODES. The extraction names only the port nets; an
    internal node is the net of the extracted netlist whose devices and
    neighbours match those of the node of that name in the cell's CDL (the
    schematic's, committed beside the cell): colour refinement from the
    ports, the node's class unique in both netlists. The nets named here are
    the ones that LVS pairs with the schematic's; a node that cannot be
    told apart raises SimError."""
    nodes = internal_nodes(cell)
    if not nodes:
        return {}
    from .schematic import committed_cdl
    path = Path(cdl) if cdl else committed_cdl(cell)
    if not path.is_file():
        raise SimError(f"{cell}: CDL not found: {path} (the schematic step writes it)")
    sp, sb = _subckt_lines(path.read_text(), cell)
    xp, xb = _subckt_lines(sub, cell)
    sdev, xdev = _mos_devices(sb), _mos_devices(xb)
    if sorted((m, w, l) for m, _, w, l in sdev) != sorted((m, w, l) for m, _, w, l in xdev):
        raise SimError(f"{cell}: the extracted devices differ from the CDL's: no node mapping")
    rounds = len(sdev) + 2
    sc, xc = _net_classes(sp, sdev, rounds), _net_classes(xp, xdev, rounds)
    out = {}
    for n in nodes:
        if n not in sc:
            raise SimError(f"{cell}: internal node {n} not in {path}")
        same_s = [k for k, v in sc.items() if v == sc[n]]
        same_x = [k for k, v in xc.items() if v == sc[n]]
        if len(same_s) != 1 or len(same_x) != 1:
            raise SimError(f"{cell}: internal node {n} not told apart (schematic {same_s}, "
                           f"extracted {same_x})")
        out[n] = same_x[0]
    return out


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


def _pwl_vector(points: list[tuple[float, float]]) -> str:
    """The same points as the vector that `alter @V[pwl]` takes (seconds)."""
    return "[ " + " ".join(f"{t * 1e-9:.9g} {v:.6g}" for t, v in points) + " ]"


def _levels(values: list[int], starts: list[float], vdd: float, ramp: float) -> list[tuple[float, float]]:
    """Piecewise-linear levels: value k from starts[k], ramps of `ramp` ns."""
    pts = [(0.0, values[0] * vdd)]
    for v_prev, v, t in zip(values, values[1:], starts[1:]):
        if v != v_prev:
            pts += [(t, v_prev * vdd), (t + ramp, v * vdd)]
    return pts


def _sequence(arc: dict, ins: list[str]) -> dict:
    """Each input's level in each state: the arc's setup states, then its edge."""
    seq = {p: [s[p] for s in arc["setup"]] for p in ins}
    seq[arc["pin"]].append(1 if arc["edge"] == "rise" else 0)
    return seq


def _starts(seq_pin: list[int], slew: float, settle: float, driven: bool) -> list[float]:
    """Start of each state: PHASE_NS plus `settle` (the output's settling time
    for its load) each, and 4 x slew more where the driven pin moved at the
    state's start (the driver's edge)."""
    starts = [0.0]
    for k in range(1, len(seq_pin)):
        moved = driven and k > 1 and seq_pin[k - 1] != seq_pin[k - 2]
        starts.append(starts[-1] + PHASE_NS + settle + (4.0 * slew if moved else 0.0))
    return starts


def runs_of(cell: str, arcs: list[dict], ports: list | None = None) -> list[dict]:
    """The arcs grouped into runs: each run a sequence of input states and
    the arcs measured on it, [(step, arc index)] (step t: the arc's edge is
    the change from state t-1 to state t). An arc joins a run when its own
    sequence (setup states, then its edge) is a prefix of the run's, or the
    run's sequence is a prefix of its own (the run is then extended), and no
    arc of the run moves the same pin in the other direction (one driver
    capacitor serves one pin and edge). A DR-SLG gate's evaluate and
    precharge of one code so share one run; each arc is measured after the
    same input states as on a run of its own (the pins that the run drives
    move at the run's transition in every state change)."""
    ins = [n for n, d in (ports or cell_module(cell).PORTS) if d == "input"]

    def seq(a):
        st = [{p: s[p] for p in ins} for s in a["setup"]]
        fin = dict(st[-1])
        fin[a["pin"]] = 1 if a["edge"] == "rise" else 0
        return st + [fin]

    runs: list[dict] = []
    for k, a in enumerate(arcs):
        sq = seq(a)
        for r in runs:
            n = min(len(sq), len(r["states"]))
            clash = any(arcs[j]["pin"] == a["pin"] and arcs[j]["edge"] != a["edge"]
                        for _, j in r["edges"])
            if r["states"][:n] == sq[:n] and not clash and len(sq) - 1 not in dict(r["edges"]):
                if len(sq) > len(r["states"]):
                    r["states"] = sq
                r["edges"].append((len(sq) - 1, k))
                break
        else:
            runs.append({"states": sq, "edges": [(len(sq) - 1, k)]})
    for r in runs:
        r["edges"].sort()
        for t, k in r["edges"]:
            moved = [p for p in ins if r["states"][t][p] != r["states"][t - 1][p]]
            if moved != [arcs[k]["pin"]]:
                raise SimError(f"{cell}: run step {t} moves {moved}, not the arc's pin {arcs[k]['pin']}")
    return runs


class Bench:
    """The bench of one run (a sequence of input states and the arcs measured
    on it), for a sweep of (input transition, output, load, driver
    capacitors) points in one ngspice process: the netlist is written once,
    and each point alters the sources' waveforms, the driver capacitors and
    the loads, then runs its transient and its measurements (one process
    serves many table points).

    Every pin that an arc of the run moves is driven through a driver gate of
    its own (widths DRV_W times its factor in `drv`), the other inputs by
    ideal sources (EDGE_NS edges). mode 'drive': each output of `outs` has a
    load capacitor (the point's output at the point's load, each other at
    its fixed load in `side`, else 0: a dynamic node carries the detector's
    stated load wherever it is not the measured output); 'cal': no loads,
    the pins' transitions only. `ports` ([(name, direction)] in .SUBCKT
    order) stands for the cell's PORTS, for a subcircuit that is not an
    Iltri cell."""

    def __init__(self, cell: str, sub: str, corner_name: str, run_: dict, arcs: list[dict], *,
                 mode: str, drv: dict, outs: list[str], drive: int = 1, ports: list | None = None,
                 side: dict | None = None):
        if mode not in ("drive", "cal"):
            raise ValueError(mode)
        self.cell, self.mode, self.drive = cell, mode, drive
        self.corner = corner_name
        self.vdd = float(corner(corner_name)["vdd_v"])
        self.ports = ports or cell_module(cell).PORTS
        self.ins = [n for n, d in self.ports if d == "input"]
        self.states = run_["states"]
        self.edges = [(t, arcs[k], k) for t, k in run_["edges"]]
        self.driven = sorted({a["pin"] for _, a, _ in self.edges}, key=self.ins.index)
        self.side = dict(side or {}) if mode == "drive" else {}
        self.outs = list(outs) if mode == "drive" else []
        self.outs += [o for o in self.side if o not in self.outs]
        nodes = [("vss" if d == "ground" else "vdd" if d == "power"
                  else f"n_{p.lower()}_c" if p in self.driven else f"n_{p.lower()}")
                 for p, d in self.ports]
        lines = [f"* {cell} {corner_name}: edges "
                 + ", ".join(f"{a['pin']} {a['edge']}" for _, a, _ in self.edges) + f", mode {mode}",
                 header(corner_name), sub, "Vvdd vdd 0 {vdd}", "Vvss vss 0 0",
                 "Vdrv vdrv 0 {vdd}", f"Xdut {' '.join(nodes)} {cell}"]
        first, _ = self.waves(0.1, 0.0)
        for p in self.ins:
            q = p.lower()
            if p in self.driven:
                lines += [f"Vpin_{q} n_{q} n_{q}_c 0", f"Vdin_{q} din_{q} 0 {_pwl(first[f'vdin_{q}'])}",
                          f"Xdrvp_{q} n_{q} din_{q} vdrv vdrv sg13_lv_pmos w={DRV_W['p'] * drv[p]:.6g}u "
                          "l=0.13u ng=1 m=1",
                          f"Xdrvn_{q} n_{q} din_{q} 0 0 sg13_lv_nmos w={DRV_W['n'] * drv[p]:.6g}u "
                          "l=0.13u ng=1 m=1",
                          f"Cdrv_{q} n_{q} 0 {10 ** CDRV_LOG10[0]:.6e}"]
            else:
                lines.append(f"V_{q} n_{q} 0 {_pwl(first[f'v_{q}'])}")
        lines += [f"Cl_{o.lower()} n_{o.lower()} 0 0" for o in self.outs]
        lines += [f".option method={METHOD} trtol={TRTOL}" + (f" reltol={RELTOL}" if RELTOL else "")]
        self.netlist = lines
        self.points: list[tuple[str, list[str], list[str], dict]] = []

    def _span(self, slew: float, load: float, settle_x: float = 1.0) -> float:
        """How long an edge is measured: until its output has settled (the
        load's part `settle_x` times longer for a point that did not settle)."""
        if self.mode == "cal":
            return slew / 0.6 + 12.0 * slew + 0.5
        return 1.0 + 4.0 * slew + settle_x * 40.0 * load / self.drive

    def waves(self, slew: float, load: float, settle_x: float = 1.0) -> tuple[dict, list[float]]:
        """Every source's PWL points for one (transition, load), and the
        start of each state. A state lasts PHASE_NS plus the settling time of
        the load, 4 x slew more where a driven pin moved at its start, and at
        least an edge's measuring span where it starts with a measured edge."""
        settle = settle_x * PHASE_NS_PER_PF * load / self.drive
        measured = {t for t, _, _ in self.edges}
        span = self._span(slew, load, settle_x)
        starts = [0.0]
        for k in range(1, len(self.states)):
            prev = k - 1
            moved = prev > 0 and any(self.states[prev][p] != self.states[prev - 1][p]
                                     for p in self.driven)
            dur = PHASE_NS + settle + (4.0 * slew if moved else 0.0)
            if prev in measured:
                dur = max(dur, span + 0.1)
            starts.append(starts[-1] + dur)
        out = {}
        for p in self.ins:
            vals = [s[p] for s in self.states]
            if p in self.driven:
                out[f"vdin_{p.lower()}"] = _levels([1 - v for v in vals], starts, self.vdd, slew / 0.6)
            else:
                out[f"v_{p.lower()}"] = _levels(vals, starts, self.vdd, EDGE_NS)
        return out, starts

    def add(self, tag: str, slew: float, cdrv: dict, out: str | None = None,
            load: float = 0.0, settle_x: float = 1.0) -> None:
        """One point (`cdrv`: each driven pin's capacitor): its control lines
        and measurement names (`tag`_e<edge>_...)."""
        waves, starts = self.waves(slew, load, settle_x)
        vdd = self.vdd
        ctl = [f"alter @{name}[pwl] = {_pwl_vector(pts)}" for name, pts in waves.items()]
        ctl += [f"alter cdrv_{p.lower()} = {cdrv[p]:.6e}" for p in self.driven]
        cl = {o: load if o == out else self.side.get(o, 0.0) for o in self.outs}    # pF
        for o in self.outs:
            ctl.append(f"alter cl_{o.lower()} = {cl[o] * 1e-12:.6e}")
        lo, hi = 0.2 * vdd, 0.8 * vdd
        span = self._span(slew, load, settle_x)
        meas, info = [], {"vdd": vdd, "edges": []}
        for q, (t, a, k) in enumerate(self.edges):
            t_e = starts[t]
            stop = t_e + span
            np_ = f"n_{a['pin'].lower()}"
            e = a["edge"]
            x, y = (lo, hi) if e == "rise" else (hi, lo)
            g = f"{tag}_e{q}"
            meas.append(f"{g}_s_in trig v({np_}) val={x:.6g} {e}=1 td={t_e:.6g}n "
                        f"targ v({np_}) val={y:.6g} {e}=1 td={t_e:.6g}n")
            ed = {"tag": g, "arc": k, "pin": a["pin"], "t_e": t_e, "stop": stop, "vdd": vdd}
            oe = dict(a["outputs"]).get(out) if out else None
            if self.mode == "drive" and oe:
                no = f"n_{out.lower()}"
                x2, y2 = (lo, hi) if oe == "rise" else (hi, lo)
                meas += [
                    f"{g}_d_out trig v({np_}) val={vdd / 2:.6g} {e}=1 td={t_e:.6g}n "
                    f"targ v({no}) val={vdd / 2:.6g} {oe}=1 td={t_e:.6g}n",
                    f"{g}_s_out trig v({no}) val={x2:.6g} {oe}=1 td={t_e:.6g}n "
                    f"targ v({no}) val={y2:.6g} {oe}=1 td={t_e:.6g}n",
                    f"{g}_v_start find v({no}) at={t_e:.6g}n",
                    f"{g}_v_end find v({no}) at={stop:.6g}n",
                    f"{g}_q_vss integ i(vvss) from={t_e:.6g}n to={stop:.6g}n",
                    f"{g}_q_pin integ i(vpin_{a['pin'].lower()}) from={t_e:.6g}n to={stop:.6g}n"]
                ed["out_edge"] = oe
                # ENERGY_DEF: the charge of every loaded output that this arc
                # makes fall (the measured one, a loaded dynamic node) leaves
                # through VSS; a tool counts it as switching power
                ed["c_fall"] = sum(cl.get(o, 0.0) for o, d in a["outputs"] if d == "fall")
            info["edges"].append(ed)
        stop = max(d["stop"] for d in info["edges"])
        ctl.append(f"tran {TSTEP_NS:.4g}n {stop + 0.1:.6g}n 0 {TMAX_NS:.4g}n")
        ctl += [f"meas tran {m}" for m in meas]
        ctl.append("destroy all")
        names = [m.split()[0] for m in meas]
        self.points.append((tag, ctl, names, info))

    def run(self, run_dir: Path, allow_missing: bool = False) -> dict:
        """Run every point added, in one process: {tag: [figures of each
        edge, with its info]}. With `allow_missing` (the calibration's
        transitions only) a failed measurement is left out of its edge's
        figures instead of failing."""
        if not self.points:
            return {}
        lines = self.netlist + [".control"]
        names = []
        for _, ctl, nm, _ in self.points:
            lines += ctl
            names += nm
        lines += [".endc", ".end"]
        r = run("\n".join(lines) + "\n", run_dir, names, allow_missing=allow_missing)
        out = {}
        for tag, _, nm, info in self.points:
            figs = []
            for ed in info["edges"]:
                g = ed["tag"]
                figs.append(({n[len(g) + 1:]: r[n] for n in nm if n.startswith(g + "_") and n in r}, ed))
            out[tag] = figs
        self.points = []
        return out


def ideal_deck(cell: str, sub: str, corner_name: str, arc: dict,
               nets: dict | None = None) -> tuple[str, list[str], dict]:
    """Every input from an ideal source: the pin ramps over the smallest index
    transition, returns, and ramps again; the charge through its source on
    the edge and on its return, and the output levels left behind (and the
    levels of the internal nodes `nets`, {node: net}, of a state-holding
    cell)."""
    c = corner(corner_name)
    vdd = float(c["vdd_v"])
    ports = cell_module(cell).PORTS
    ins = [n for n, d in ports if d == "input"]
    pin, slew = arc["pin"], spec()["liberty"]["index_1_input_transition_ns"][0]
    seq = _sequence(arc, ins)
    starts = _starts(seq[pin], slew, 0.0, False)
    t_e = starts[-1]
    t_r, t_f = t_e + CAP_NS, t_e + 2 * CAP_NS
    stop = t_f + CAP_NS
    lines = [f"* {cell} {corner_name}: {pin} {arc['edge']}, ideal sources", header(corner_name), sub,
             "Vvdd vdd 0 {vdd}", "Vvss vss 0 0",
             "Xdut " + " ".join("vss" if d == "ground" else "vdd" if d == "power"
                                else f"n_{p.lower()}" for p, d in ports) + f" {cell}"]
    for p in ins:
        vals = seq[p] if p == pin else seq[p] + [seq[p][-1]]
        pts = _levels(vals, starts, vdd, EDGE_NS)
        if p == pin:       # the edge, its return, the edge again
            ramp = slew / 0.6
            v0, v1 = vals[-2] * vdd, vals[-1] * vdd
            pts = pts[:-2] + [(t_e, v0), (t_e + ramp, v1), (t_r, v1), (t_r + ramp, v0),
                              (t_f, v0), (t_f + ramp, v1)]
        lines.append(f"V_{p} n_{p.lower()} 0 {_pwl(pts)}")
    meas = ["q_edge", "q_back"]
    lines += [f".meas tran q_edge integ i(v_{pin.lower()}) from={t_e:.6g}n to={t_r:.6g}n",
              f".meas tran q_back integ i(v_{pin.lower()}) from={t_r:.6g}n to={t_f:.6g}n"]
    # the levels left behind: at the end; a state-holding cell's (outputs and
    # internal nodes) after the arc's own edge, before its return (the held
    # state after the arc's sequence, which the return may change)
    t_lv = t_r if nets else stop
    for p in [n for n, d in ports if d == "output"]:
        lines.append(f".meas tran o_{p.lower()} find v(n_{p.lower()}) at={t_lv:.6g}n")
        meas.append(f"o_{p.lower()}")
    for n, net in (nets or {}).items():
        lines.append(f".meas tran h_{n.lower()} find v(xdut.{net}) at={t_lv:.6g}n")
        meas.append(f"h_{n.lower()}")
    lines += [f".option method={METHOD} trtol={TRTOL}",
              f".tran {TSTEP_NS:.4g}n {stop + 0.1:.6g}n 0 {IDEAL_TMAX_NS:.4g}n", ".end"]
    return "\n".join(lines) + "\n", meas, {"vdd": vdd, "stop": stop, "final": final_state(cell, arc),
                                          "held": arc_held(cell, arc) if nets else {}}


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

    def calibrate(self, cell: str, sub: str, arcs: list[dict], ports: list | None = None,
                  drive: int = 1) -> tuple[dict, dict, dict]:
        """For each (pin, edge), on the run of its first arc alone: the
        driver's width factor (the first of DRV_FACTORS whose pin transition
        with the least capacitor is at most DRV_HEADROOM times the smallest
        index transition), then for each index transition the capacitor that
        gives the pin that transition (no output load) within CAL_TOL / 3:
        regula falsi on log C (`_next_guess`), CAL_ROUNDS rounds at most, each
        round one process for all transitions still open. Returns the
        capacitors {(pin, edge, transition): F}, the factors {(pin, edge): f}
        and the slopes d(transition)/dC (ns / F) for the table points'
        first correction."""
        key_arcs = {}
        for k, a in enumerate(arcs):
            key_arcs.setdefault((a["pin"], a["edge"]), k)
        i1 = self.lib["index_1_input_transition_ns"]
        ins = [n for n, d in (ports or cell_module(cell).PORTS) if d == "input"]

        def one(key):
            pin, edge = key
            k = key_arcs[key]
            a = arcs[k]
            st = [{p: s[p] for p in ins} for s in a["setup"]]
            fin = dict(st[-1], **{pin: 1 if edge == "rise" else 0})
            run_ = {"states": st + [fin], "edges": [(len(st), k)]}
            rd = self.root / cell / "cal" / f"{pin}_{edge}"
            b = None
            for f in DRV_FACTORS:
                b = Bench(cell, sub, self.corner, run_, arcs, mode="cal", drv={pin: f}, outs=[],
                          drive=drive, ports=ports)
                b.add("c", min(i1), {pin: 10 ** CDRV_LOG10[0]})
                (r, _), = b.run(rd / f"drv{f}")["c"]
                if abs(r["s_in"]) * 1e9 <= DRV_HEADROOM * min(i1):
                    break
            else:
                raise SimError(f"{cell}: {pin} {edge}: no driver of {DRV_FACTORS} x DRV_W reaches "
                               f"{DRV_HEADROOM} x {min(i1)} ns")
            seen = {s: [(CDRV_LOG10[0], abs(r["s_in"]) * 1e9)] if s == min(i1) else [] for s in i1}
            guess = {s: math.log10(max(s * CAL_GUESS_F_PER_NS / f, 10 ** CDRV_LOG10[0])) for s in i1}
            done = {}
            for rnd in range(CAL_ROUNDS):
                todo = [s for s in i1 if s not in done]
                if not todo:
                    break
                for n, s in enumerate(todo):
                    x = _next_guess(seen[s], s, guess[s])
                    b.add(f"s{n}", s, {pin: 10 ** x})
                    seen[s].append((x, None))
                res = b.run(rd / f"r{rnd}", allow_missing=True)
                for n, s in enumerate(todo):
                    x, _ = seen[s].pop()
                    (r, _), = res[f"s{n}"]
                    got = abs(r["s_in"]) * 1e9 if "s_in" in r else math.inf
                    seen[s].append((x, got))
                    if abs(got - s) <= CAL_TOL / 3 * s:
                        done[s] = x
            if len(done) != len(i1):
                raise SimError(f"{cell}: {pin} {edge}: no driver capacitor within {CAL_TOL / 3:.2%} "
                               f"of {[s for s in i1 if s not in done]} ns after {CAL_ROUNDS} rounds")
            return f, {s: 10 ** done[s] for s in i1}, {s: _slope(seen[s], done[s]) for s in i1}

        keys = list(key_arcs)
        got = dict(zip(keys, self._pool(one, keys)))
        drv = {k: v[0] for k, v in got.items()}
        cdrv = {k + (s,): c for k, v in got.items() for s, c in v[1].items()}
        slope = {k + (s,): d for k, v in got.items() for s, d in v[2].items()}
        return cdrv, drv, slope

    def sweep(self, cell: str, sub: str, arcs: list[dict], run_: dict, cal: tuple, i: int,
              tag: str, loads: list[float] | dict | None = None, ports: list | None = None,
              drive: int = 1, side: dict | None = None) -> dict:
        """The table points of every arc of run `run_` at index transition i:
        each output of its arcs at each of its loads (`loads`: {output:
        index}, or one index for every output; default the cell's load
        index), with the fixed loads `side` ({output: pF}, the dynamic nodes'
        detector load) on every other output that has one, in one process; where the
        output's load moved a pin's transition (through the gate-drain
        capacitance) past CAL_TOL, that pin's capacitor is corrected by secant
        steps (the first with the calibration's slope), each further round
        one process for the points still off, POINT_TRIES runs of a point in
        all; then it fails. Returns {(arc index, out, j): figures}."""
        cdrv, drv, slope = cal
        slew = self.lib["index_1_input_transition_ns"][i]
        loads = loads if loads is not None else load_index(cell)
        idx = loads if isinstance(loads, dict) else None
        keys = {}
        for _, k in run_["edges"]:
            keys.setdefault(arcs[k]["pin"], (arcs[k]["pin"], arcs[k]["edge"]))
        outs = []
        for _, k in run_["edges"]:
            outs += [o for o, _ in arcs[k]["outputs"] if o not in outs]
        lo = {o: (idx[o] if idx is not None else loads) for o in outs}
        pts = [(o, j) for o in outs for j in range(len(lo[o]))]
        hist = {(p, pin): [] for p in pts for pin in keys}   # (C, transition error ns) per run
        final = {}
        runs = {p: 0 for p in pts}          # runs of each point for its driver capacitors
        settle_x = {p: 1.0 for p in pts}    # its load's settling time, times this
        rd = self.root / cell / tag / f"i{i}"
        for n in range(POINT_TRIES + SETTLE_DOUBLINGS):
            todo = [p for p in pts if p not in final]
            if not todo:
                break
            b = Bench(cell, sub, self.corner, run_, arcs, mode="drive",
                      drv={pin: drv[key] for pin, key in keys.items()}, outs=outs, drive=drive,
                      ports=ports, side=side)
            for m, p in enumerate(todo):
                cs = {}
                for pin, key in keys.items():
                    h = hist[(p, pin)]
                    if not h:
                        c = cdrv[key + (slew,)]
                    elif abs(h[-1][1]) <= CAL_TOL * slew:
                        c = h[-1][0]
                    elif len(h) == 1:
                        c = h[0][0] - h[0][1] / slope[key + (slew,)]
                    else:
                        (c0, f0), (c1, f1) = h[-2], h[-1]
                        c = c1 - f1 * (c1 - c0) / (f1 - f0) if f1 != f0 else c1
                    cs[pin] = max(c, 10 ** CDRV_LOG10[0])
                    h.append((cs[pin], None))
                b.add(f"p{m}", slew, cs, p[0], lo[p[0]][p[1]], settle_x[p])
            res = b.run(rd / f"try{n}")
            for m, p in enumerate(todo):
                errs = {}
                for r, ed in res[f"p{m}"]:
                    errs[ed["pin"]] = abs(r["s_in"]) * 1e9 - slew
                for pin in keys:
                    h = hist[(p, pin)]
                    h[-1] = (h[-1][0], errs[pin])
                runs[p] += 1
                if all(abs(e) <= CAL_TOL * slew for e in errs.values()) or runs[p] >= POINT_TRIES:
                    per = {}
                    try:
                        for r, ed in res[f"p{m}"]:
                            if "out_edge" in ed:
                                per[ed["arc"]] = check_point(
                                    r, ed, slew, lo[p[0]][p[1]],
                                    f"{rd}: arc {ed['arc']} {p[0]} load {lo[p[0]][p[1]]} pF")
                    except NotSettled:
                        if settle_x[p] >= 2 ** SETTLE_DOUBLINGS:
                            raise
                        settle_x[p] *= 2        # run again with the load's settling time doubled
                        continue
                    final[p] = per
        left = [p for p in pts if p not in final]
        if left:
            raise SimError(f"{rd}: points {left} not settled after {POINT_TRIES + SETTLE_DOUBLINGS} runs")
        return {(k, o, j): v for (o, j), per in final.items() for k, v in per.items()}

    def cell(self, cell: str) -> dict:
        m = cell_module(cell)
        data = {"name": cell, "kind": m.KIND, "ports": m.PORTS, "area": cell_area(cell),
                "function": getattr(m, "FUNCTION", {}), "drive": liberty.drive(cell)}
        if internal_nodes(cell):      # a state-holding cell: its state table (liberty.cell_text)
            data.update(statetable=m.STATETABLE, internal_nodes=internal_nodes(cell),
                        state_function=dict(m.STATE_FUNCTION))
        arcs = getattr(m, "ARCS", [])
        if m.KIND != "logic":
            return data
        if not arcs:
            raise SimError(f"{cell}: a logic cell with no ARCS")
        # the benches' settling windows scale with load / drive; a cell whose
        # output stage is weaker than its drive's inverter states how many
        # times longer its output takes to settle (SETTLE_FACTOR, default 1)
        drive = data["drive"] / float(getattr(m, "SETTLE_FACTOR", 1))
        sub, note = cell_netlist(cell, self.corner)
        data["netlist"] = note
        shutil.rmtree(self.root / cell, ignore_errors=True)     # no run folder of an earlier build
        cal = self.calibrate(cell, sub, arcs, drive=drive)
        n1, loads = len(self.lib["index_1_input_transition_ns"]), load_index(cell)
        # each output's own index; the dynamic nodes (Iltri specification,
        # section 3.5) tabulated up to the detector's stated load, and loaded
        # by it wherever they are not the measured output
        det = liberty.detector_pins(cell)
        pin_loads = {o: liberty.pin_loads(cell, o, self.corner) for o in outputs(cell)}
        side = {p: liberty.detector_load(self.corner, p) for p in det}
        runs = runs_of(cell, arcs)
        work = [(r, i) for r in range(len(runs)) for i in range(n1)]
        sweeps = self._pool(lambda w: self.sweep(cell, sub, arcs, runs[w[0]], cal, w[1],
                                                 tag=f"run{w[0]:02d}", drive=drive,
                                                 loads=pin_loads, side=side), work)
        res = {(k, out, i, j): v for (r, i), sw in zip(work, sweeps) for (k, out, j), v in sw.items()}
        need = ideal_arcs(cell, arcs)
        ideal = dict(zip(need, self._pool(lambda k: self._ideal(cell, sub, arcs, k), need)))
        data.update(assemble(cell, arcs, res, ideal, n1, {o: len(v) for o, v in pin_loads.items()}))
        data["loads"] = loads
        data["pin_loads"] = pin_loads
        data["pin_notes"] = {p: detector_note(self.corner, p) for p in det}
        return data

    def _ideal(self, cell, sub, arcs, k):
        nets = internal_nets(cell, sub)
        d, meas, info = ideal_deck(cell, sub, self.corner, arcs[k], nets)
        r = run(d, self.root / cell / f"ideal{k:02d}", meas)
        vdd = info["vdd"]
        levels = {p: r[f"o_{p.lower()}"] for p in outputs(cell)}
        # a state-holding cell: the transient left each internal node at the
        # held state's level (the cell's next_state after the arc's sequence)
        internal = {}
        for n, want in info["held"].items():
            got = r[f"h_{n.lower()}"]
            if abs(got - want * vdd) > LEVEL_TOL * vdd:
                raise SimError(f"{cell} ideal{k:02d}: internal node {n} ({nets[n]}) at {got:.4g} V "
                               f"after the arc's sequence, the held state has {n}={want}")
            internal[n] = (nets[n], got)
        d, names = leakage_deck(cell, sub, self.corner, info["final"], levels, internal)
        op = run(d, self.root / cell / f"leak{k:02d}", names)
        kept = [(p, f"o_{p.lower()}", v) for p, v in levels.items()]
        kept += [(n, f"h_{n.lower()}", v) for n, (_, v) in internal.items()]
        for p, key, v in kept:   # the operating point kept the state
            if abs(op[key] - v) > LEVEL_TOL * vdd:
                raise SimError(f"{cell} leak{k:02d}: {p} at {op[key]:.4g} V in DC, "
                               f"{v:.4g} V after the transient: the state did not hold")
        power = -vdd * op["i_vdd"] - sum(vdd * op[f"i_{p.lower()}"]
                                         for p, v in info["final"].items() if v)
        return {"q_edge": r["q_edge"], "q_back": r["q_back"], "vdd": vdd,
                "leak_pw": power * 1e12, "final": info["final"], "held": info["held"]}


def _next_guess(seen: list[tuple[float, float | None]], target: float, guess: float) -> float:
    """The next log10(C) of the calibration: the first guess; then, with
    points on both sides of the target, linear interpolation in C between
    the nearest two (kept inside the bracket); with points on one side
    only, a step towards the target along log(transition) against log C
    (the slope of the two nearest points, or 1 with one point), at most a
    decade. A transition that was not measured (it did not finish in the
    run) counts as above the target."""
    pts = [(x, s) for x, s in seen if s is not None]
    if not pts:
        return guess
    lo = [(x, s) for x, s in pts if s < target]
    hi = [(x, s) for x, s in pts if s >= target]
    if lo and hi:
        (x0, s0), (x1, s1) = max(lo, key=lambda p: p[0]), min(hi, key=lambda p: p[0])
        if not math.isfinite(s1) or s1 == s0:
            return (x0 + x1) / 2
        c0, c1 = 10 ** x0, 10 ** x1     # the transition is near linear in C
        c = c0 + (target - s0) * (c1 - c0) / (s1 - s0)
        c = min(max(c, c0 + 0.02 * (c1 - c0)), c1 - 0.02 * (c1 - c0))
        return math.log10(c)
    side = sorted(lo or hi, key=lambda p: abs(math.log(p[1] / target)) if math.isfinite(p[1]) else 1e9)
    x, s = side[0]
    if not math.isfinite(s):
        return x - 1.0
    slope = 1.0
    if len(side) >= 2 and math.isfinite(side[1][1]) and side[1][0] != x and side[1][1] != s:
        slope = max((math.log10(side[1][1]) - math.log10(s)) / (side[1][0] - x), 0.05)
    step = (math.log10(target) - math.log10(s)) / slope
    return x + max(min(step, 1.0), -1.0)


def _slope(seen: list[tuple[float, float | None]], x: float) -> float:
    """d(transition)/dC (ns / F) near log10(C) = x from the calibration's own
    points (the nearest other point; with one point, transition / C), for
    the first correction step."""
    pts = sorted({(px, s) for px, s in seen if s is not None and math.isfinite(s)},
                 key=lambda p: abs(p[0] - x))
    if not pts:
        raise SimError("calibration without a measured point: no slope")
    here = pts[0]
    for px, s in pts[1:]:
        if px != here[0] and s != here[1]:
            return (s - here[1]) / (10 ** px - 10 ** here[0])
    # one point only (the first guess was within the tolerance): transition
    # proportional to C, a first step that the secant steps then correct
    return here[1] / 10 ** here[0]


def load_index(cell: str, drive: int | None = None) -> list[float]:
    """The cell's load index (pF): the specification's, every point after
    the first times the cell's drive (Iltri specification, section 5)."""
    return liberty.load_index(cell) if drive is None else liberty.scaled_loads(drive)


def ideal_arcs(cell: str, arcs: list[dict]) -> list[int]:
    """The arcs whose ideal-source run is needed: the first of each pin (its
    capacitance) and the first that leaves each state (its leakage)."""
    need, pins, states = [], set(), set()
    for k, a in enumerate(arcs):
        st = state_when({**final_state(cell, a), **arc_held(cell, a)})
        if a["pin"] not in pins or st not in states:
            need.append(k)
        pins.add(a["pin"])
        states.add(st)
    return need


class NotSettled(SimError):
    """A table point whose output had not settled before its edge or at the
    end of its measuring span."""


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
        raise NotSettled(f"{where}: output from {r['v_start']:.4g} V to {r['v_end']:.4g} V, "
                       f"not a settled {info['out_edge']}")
    # ENERGY_DEF; i(vvss) > 0: into VSS; i(vpin) > 0: into the pin; c_fall:
    # the loads of the outputs that fall (without it: the measured output's)
    c_fall = info.get("c_fall", 0.0 if rise else load)
    energy = vdd * (r["q_vss"] - r["q_pin"] / 2) * 1e12 - c_fall * vdd * vdd  # pJ
    return {"delay": r["d_out"] * 1e9, "slew": abs(r["s_out"]) * 1e9, "energy": energy}


def assemble(cell: str, arcs: list[dict], res: dict, ideal: dict, n1: int, n2: int | dict) -> dict:
    """Liberty figures of a logic cell from its runs (n2: the number of load
    points, or {output: number})."""
    def grid(k, out, what):
        n = n2[out] if isinstance(n2, dict) else n2
        return [[res[(k, out, i, j)][what] for j in range(n)] for i in range(n1)]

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
    for k, r in ideal.items():
        a = arcs[k]
        if a["pin"] not in caps:
            c_edge = abs(r["q_edge"]) / r["vdd"] * 1e12
            c_back = abs(r["q_back"]) / r["vdd"] * 1e12
            caps[a["pin"]] = (c_edge, c_back) if a["edge"] == "rise" else (c_back, c_edge)
        leak.setdefault(state_when({**r["final"], **r.get("held", {})}), r["leak_pw"])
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


# --- A dynamic cell's arcs and loads (Iltri specification, section 3.5) --------

def dynamic_cells(cells: list[str] | None = None) -> list[str]:
    """The cells with dynamic nodes (liberty.detector_pins)."""
    return [c for c in (cells if cells is not None else CELLS) if liberty.detector_pins(c)]


def dynamic_errors(lib: liberty.Group, cell: str, corner_name: str) -> list[str]:
    """What a dynamic cell's Liberty misses of section 3.5: every input (each
    data input, PC and EV) has arcs; each arc of ARCS (its input under its
    `when`) has a timing group to a dynamic node and one to another output;
    each dynamic node's max_capacitance is its stated load as written (the
    capacitance of the completion detector's input on it, read from the
    detector's cell in the same file `lib`: liberty.detector_load) and each
    of its tables runs on its detector index, whose last point is that load;
    the other outputs' tables on the cell's load index. A cell without
    dynamic nodes, missing from the file, or a table that cannot be read is
    an error; the detector missing from `lib`, or its input without a
    capacitance, raises LibertyError."""
    det = liberty.detector_pins(cell)
    if not det:
        return [f"{cell}: no dynamic nodes"]
    stated = {p: float(liberty.num(liberty.detector_load(corner_name, p, lib))) for p in det}
    dix = {p: liberty.detector_index(corner_name, p, lib) for p in det}
    for p in det:
        if dix[p][-1] != liberty.detector_load(corner_name, p, lib):
            return [f"{cell}: detector index {dix[p]} of {p} does not end at its stated load"]
    try:
        cg = liberty.cell(lib, cell)
    except liberty.LibertyError as e:
        return [str(e)]
    errs = []
    arcs = cell_module(cell).ARCS
    others = [o for o in outputs(cell) if o not in det]
    for p in inputs(cell):
        if not any(a["pin"] == p for a in arcs):
            errs.append(f"{cell}: no arc from {p}")
    for a in arcs:
        w = arc_when(cell, a)
        for kind, pins in (("dynamic node", det), ("output", others)):
            if not any(cg.find("pin", o) and liberty.timing_groups(cg, o, a["pin"], w) for o in pins):
                errs.append(f"{cell}: no timing group from {a['pin']} when {w!r} to a {kind} "
                            f"({', '.join(pins)})")
    for o in outputs(cell):
        pg = cg.find("pin", o)
        if len(pg) != 1:
            errs.append(f"{cell}: {len(pg)} pin groups {o}")
            continue
        want = dix[o] if o in det else load_index(cell)
        if o in det:
            mc = pg[0].attrs.get("max_capacitance")
            try:
                got = liberty.number(mc) if mc is not None else None
            except liberty.LibertyError as e:
                got, mc = None, f"{mc} ({e})"
            if got != stated[o]:
                errs.append(f"{cell}/{o}: max_capacitance {mc}, the stated load {stated[o]} pF")
        for g in pg[0].find("timing") + pg[0].find("internal_power"):
            for t in g.groups:
                try:
                    ix = liberty.table(t).index_2
                except liberty.LibertyError as e:
                    errs.append(f"{cell}/{o} {t.kind}: {e}")
                    continue
                if ix != want:
                    errs.append(f"{cell}/{o} from {g.attrs.get('related_pin')} when "
                                f"{g.attrs.get('when', '')!r} {t.kind}: index_2 {ix}, not {want}")
    return errs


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

def detector_note(corner_name: str, pin: str) -> str:
    """What a dynamic node's pin group says of its load (its comment)."""
    return (f"Dynamic node read by a completion detector. Stated load "
            f"{liberty.detector_source(corner_name, pin)}; index_2 of its tables ends at it and "
            "max_capacitance is it; the outputs' tables have both dynamic nodes so loaded.")


def detector_comment(corner_name: str) -> str:
    """The Liberty file's statement of the dynamic nodes' load (Iltri
    specification, section 3.5)."""
    from . import slg
    i2 = spec()["liberty"]["index_2_output_load_pf"]
    srcs = "; ".join(liberty.detector_source(corner_name, p) for p in slg.DETECTOR_PINS)
    return (f"Dynamic nodes (a DR-SLG gate's {', '.join(slg.DETECTOR_PINS)}): the stated load of "
            f"each is the input capacitance of the library's completion detector "
            f"{slg.DETECTOR_CELL} on it ({srcs}). Every table of QT/QF is made with each "
            "dynamic node loaded by it (and QT/QF's own index load); each table of a dynamic "
            "node with that node at its own index load, the other dynamic node at the stated "
            "load, QT/QF unloaded. Their index_2 is the template's points times (stated load / "
            f"{liberty.num(float(i2[-1]))} pF), its last point the stated load, which is their "
            "max_capacitance. Arcs from every data input and from PC and EV go to both a "
            "dynamic node and an output.")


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
        "transition) whose load is set by a fixed-count search (and per table point, where the "
        "output's load moves the pin, by secant steps) so that the pin sees the index "
        f"transition within {CAL_TOL:.0%}. Tables on the kit's 7x7 index points; a cell of "
        "drive xN has every load point after the first times N, as the kit's tables.",
        f"internal_power: energy (pJ) {ENERGY_DEF}; the two edges of an input cycle sum to "
        "the energy drawn from VDD less C_load * VDD^2. Written once per arc, with its last "
        "output (XT/XF timing arcs carry no energy of their own).",
        "Pin capacitance: charge through an ideal source ramping the pin / VDD. Leakage: the "
        "power of VDD and of the inputs held high at the DC operating point of each state "
        "that an arc leaves; cell_leakage_power is the mean of the states listed.",
        "Area: width x height of the cell's prBoundary.",
        "State-holding cells (a statetable; the stage controller): each next state of the table "
        "is applied until the internal nodes settle; every arc's when names the pins and the "
        "held internal nodes before its edge, and each leakage state the held nodes after its "
        "arc's sequence.",
        detector_comment(corner_name),
        f"The Verilog view's specify delays come from the typical corner's tables, read at "
        f"{blk['input_transition_ns']} ns and {blk['output_load_pf']} pF (a dynamic node's at "
        "its max_capacitance).",
    ]


def fragment_path(cell: str, corner_name: str, committed: bool = False) -> Path:
    if not committed:
        return fresh.liberty_fragment(cell, corner_name)
    return cell_dir(cell) / f"{cell}__{corner_name}.lib"


def fragment_sources(cell: str, corner_name: str) -> list[Path]:
    """What the build's fragment of a cell at a corner is made from
    (fresh.fragment_sources): a cell with dynamic nodes also reads the
    completion detector's fragment of the corner (its stated load)."""
    from .extract import pex_path
    reads = [slg.DETECTOR_CELL] if liberty.detector_pins(cell) else []
    return fresh.fragment_sources(cell, corner_name, pex_path(cell, corner(corner_name)["rc"]), reads)


def stale_fragments(cells, corners) -> list[str]:
    """Each fragment of `cells` at `corners` that is missing or older than one
    of its sources (fragment_sources), as a message."""
    out = []
    for cn in corners:
        for c in cells:
            try:
                fresh.require_fresh(fragment_path(c, cn), fragment_sources(c, cn),
                                    remedy=f"python3 -m iltri.char --cells {c}")
            except fresh.StaleOutput as e:
                out.append(str(e))
    return out


def lib_path(corner_name: str, committed: bool = False) -> Path:
    base = LIB_DIR if committed else BUILD / "lib"
    return base / f"{liberty.library_name(corner_name)}.lib"


def kept_note(cell: str, corner_name: str) -> str | None:
    """The netlist note of a cell whose fragment an earlier run made (a
    logic cell's: the extracted netlist), as the run that made it wrote it."""
    return cell_netlist(cell, corner_name)[1] if cell_module(cell).KIND == "logic" else None


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python3 -m iltri.char", description=__doc__.split("\n")[0])
    ap.add_argument("--corners", nargs="+", default=["typ", "slow"])
    ap.add_argument("--jobs", type=int, default=MAX_JOBS)
    ap.add_argument("--cells", nargs="+", default=CELLS)
    ap.add_argument("--commit", action="store_true",
                    help="copy the generated files to cells/<name>/ and lib/")
    args = ap.parse_args(argv)
    t0 = time.time()
    set_slots(args.jobs)          # ngspice processes at once, over every cell and corner
    # the library is assembled from every cell's fragment: those not made in
    # this run must be there and fresh; a DR-SLG gate reads the completion
    # detector's fragment (its dynamic nodes' stated load), made first in this
    # run when the detector is one of its cells, else fresh from an earlier one
    kept = [c for c in CELLS if c not in args.cells]
    need = kept + ([slg.DETECTOR_CELL] if slg.DETECTOR_CELL not in args.cells
                   and any(liberty.detector_pins(c) for c in args.cells) else [])
    stale = stale_fragments(dict.fromkeys(need), args.corners)
    if stale:
        print("\n".join(stale), file=sys.stderr)
        return 1
    chars = {cn: Char(cn, args.jobs) for cn in args.corners}
    items = [(cn, cell) for cn in args.corners for cell in args.cells]

    def one(item):
        cn, cell = item
        t1 = time.time()
        data = chars[cn].cell(cell)
        text = liberty.cell_text(data)
        liberty.parse(liberty.header(cn, []) + text + "}\n")   # must read back
        p = fragment_path(cell, cn)
        p.parent.mkdir(parents=True, exist_ok=True)
        p.write_text(text)
        cpu = cpu_under(chars[cn].root / cell)
        print(f"{cn} {cell}: wall {time.time() - t1:.0f} s, ngspice CPU {cpu:.0f} s", flush=True)
        return text, data.get("netlist"), cpu

    # the completion detector first, then every other cell of every corner at
    # once: the slots above bound the processes
    done = {}
    for batch in ([it for it in items if it[1] == slg.DETECTOR_CELL],
                  [it for it in items if it[1] != slg.DETECTOR_CELL]):
        if batch:
            with ThreadPoolExecutor(len(batch)) as ex:
                done.update(zip(batch, ex.map(one, batch)))
    rows = ["corner\tcell\tngspice_cpu_s"]
    # the library holds every cell of the list: a cell not characterised in
    # this run (--cells names fewer) enters with the fragment its own last run
    # wrote (build/views for build/lib; the committed one for lib/ with --commit)
    others = [c for c in CELLS if c not in args.cells]

    def library(cn, committed):
        frags, notes = [], []
        for c in (CELLS if set(args.cells) <= set(CELLS) else args.cells):
            if c in args.cells:
                frags.append(done[(cn, c)][0])
                note = done[(cn, c)][1]
            else:
                fp = fragment_path(c, cn, committed=committed)
                if not fp.is_file():
                    raise SimError(f"{fp}: missing; characterise {c} (python3 -m iltri.char --cells {c})")
                frags.append(fp.read_text())
                note = kept_note(c, cn)
            if note:
                notes.append(f"{c}: {note}")
        return liberty.library_text(cn, comment(cn, notes), frags)

    for cn in args.corners:
        out = lib_path(cn)
        out.parent.mkdir(parents=True, exist_ok=True)
        out.write_text(library(cn, committed=False))
        liberty.read(out)
        print(f"wrote {out}" + (f" ({', '.join(others)} from their earlier fragments)" if others else ""),
              flush=True)
        rows += [f"{cn}\t{c}\t{done[(cn, c)][2]:.1f}" for c in args.cells]
        if args.commit:
            LIB_DIR.mkdir(exist_ok=True)
            for cell in args.cells:
                shutil.copyfile(fragment_path(cell, cn), fragment_path(cell, cn, committed=True))
            if others:
                lib_path(cn, committed=True).write_text(library(cn, committed=True))
                liberty.read(lib_path(cn, committed=True))
            else:
                shutil.copyfile(out, lib_path(cn, committed=True))
    if not others:     # the CPU table of a whole run only
        (build_dir("reports") / "char_cpu.tsv").write_text("\n".join(rows) + "\n")
    for cell in args.cells:
        print(f"{cell}: ngspice CPU over the corners "
              f"{sum(done[(cn, cell)][2] for cn in args.corners):.0f} s", flush=True)
    print(f"characterisation wall time {time.time() - t0:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
