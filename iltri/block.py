"""The routed block (Iltri specification, section 4.7): OpenROAD places and
routes a small block that uses every row cell, driven by the project's own Tcl
(flow/block/block.tcl); KLayout merges the routed DEF with the cells' GDS; the
kit's DRC and LVS sign it off, run and judged exactly as for the cells
(`iltri.drc.run_drc`; `iltri.lvs.launch_kit` and `kit_verdict`, with the
.lvsdb checks and each block port paired by name), and OpenSTA (inside
OpenROAD) reports timing at each corner with the corner's RC rule set.

The block's netlist is generated from the cells' data (`plan`), with no code
for any one cell: every logic cell of `CELLS` gets a chain of instances (its
`BLOCK["instances"]`, default `DEFAULT_INSTANCES`); in a chain, each output
named in `BLOCK["chain"]` feeds the next instance's input it names (default:
the cell's outputs paired in PORTS order with its inputs not shared); inputs
in `BLOCK["shared"]` are block inputs shared by every instance of every cell
with an input of that name, split into nets of at most `max_fanout` loads;
every other input is a block input of its own; every output of a chain's last
instance is a block output; other outputs not chained are left open. A cell
whose BLOCK has `reads` ({"cells": [...], "pins": {input: output}, "next":
{input: output}}) has one instance per entry of cells ("name" for a cell's
first instance, "name:j" for its instance j), instance k reading the outputs
of the instance cells[k] names (`pins`) and of cells[k+1] (`next`; on the
last instance that input is a block input): the completion
detector reads each DR-SLG gate's first instance's XT and XF, and the stage
controller reads its own stage's detector (S) and the next one's (T), as in
a PD-Hybrid pipeline. A dynamic node that no detector reads
(`liberty.detector_pins`: the SLG gates' XT and XF of the other instances)
is left open: its max_capacitance is the stated load of one detector input
(Iltri specification, section 3.5), below the block's output load. Taps by
`tapcell`; the rest of each row by `filler_placement` with every fill cell,
widest first. Kind `tie`: each output drives one input that would otherwise be
a block input; kind `decap`: instances with the supplies only, placed by the
placer. Any other kind fails.

Every constraint, limit, derate, corner and RC pair comes from `block` and
`corners` in the specification; `check_used` reads back what the run used (the
SDC that OpenSTA held, written by `write_sdc`, and the run's log) and compares
it with the specification.

  python3 -m iltri.block          run the flow on the real library views
  python3 -m iltri.block --dev    run it on stand-ins under build/block-dev/

The sign-off verdicts of the real run (the kit's DRC and LVS of the merged
GDS) are also written to build/reports/block.json with the SHA-256 of the GDS
and CDL they judged and of the run-folder files they were read from; the
tests read them there (`check_signoff`: a missing, garbled or incomplete
file, one older than the GDS, CDL or a source they are made from, or a
hashed file changed since, is a problem) instead of running the kit again.
The file is removed before the run, so no old verdict survives a failed one.
"""
from __future__ import annotations

import argparse
import json
import math
import re
import shutil
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

from . import drc, liberty, lvs
from .cells import CELLS, cell_dir, cell_module
from . import fresh
from .fresh import cell_sources, module_sources
from .proc import run_in_group
from .spec import LIB_DIR, ROOT, build_dir, pdk_root, spec
from .tech import LAYERS, RULES, template

TOP = "iltri_block"
DEFAULT_INSTANCES = 2   # instances of a logic cell without BLOCK["instances"]
SEED = 7                # fixed seed for pin placement and the router
UTILISATION = 0.45      # cell area / core area used to size the core
FLOW_DIR = ROOT / "flow" / "block"
PLACED: dict = {}       # the floorplan of the last run (for the report)
THREADS = 2             # the machine is shared: two threads per tool
OPENROAD_TIMEOUT_S = 900

POWER = ("VDD", "VSS")
TRACK_LAYERS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5")
# Where each KIND of row cell goes: in the netlist (logic, tie, decap), by
# tapcell (tap) or by filler_placement (fill). Any other kind has no place.
KINDS = ("logic", "tie", "decap", "tap", "fill")
NETLIST_KINDS = ("logic", "tie", "decap")
BLOCK_KEYS = {"instances", "chain", "shared", "reads"}


class BlockError(RuntimeError):
    pass


# --- Inputs ----------------------------------------------------------------------
@dataclass
class Inputs:
    """What the flow reads. `names` maps each library cell name to the name the
    flow uses for it (equal for the real library; stand-in names for --dev)."""
    lef: list
    liberty: dict                 # corner -> Path
    gds: Path
    cdl: dict                     # flow cell name -> Path
    logic: list                   # flow names of the cells in the netlist
    tap: str
    fill: list                    # flow names of the fill cells, widest first
    ports: dict                   # flow cell name -> [port names], .SUBCKT order
    names: dict = field(default_factory=dict)
    dev: bool = False
    missing: list = field(default_factory=list)


def corners() -> list[str]:
    """Corners of the block: those paired with an RC corner in `block.corner_rc`."""
    return list(spec()["block"]["corner_rc"])


def rc_rules(corner: str) -> Path:
    rc = spec()["block"]["corner_rc"][corner]
    return (pdk_root() / "libs.tech" / "librelane" / "openrcx"
            / f"{spec()['kit']}.{rc}.magic.rules")


def tech_lef() -> Path:
    return pdk_root() / "libs.ref" / "sg13g2_stdcell" / "lef" / "sg13g2_tech.lef"


def row_cells() -> dict:
    """The cells of CELLS by kind; a kind without a place in the block fails."""
    kinds: dict = {k: [] for k in KINDS}
    for name in CELLS:
        kind = cell_module(name).KIND
        if kind not in kinds:
            raise BlockError(f"{name}: kind {kind!r} has no place in the block")
        kinds[kind].append(name)
    if len(kinds["tap"]) != 1 or not kinds["fill"] or not kinds["logic"]:
        raise BlockError(f"row cells incomplete: {kinds}")
    return kinds


def directions(name: str) -> dict:
    return dict(cell_module(name).PORTS)


def block_data(name: str) -> dict:
    """The cell's BLOCK constant with its defaults, checked against its PORTS."""
    mod = cell_module(name)
    b = dict(getattr(mod, "BLOCK", None) or {})
    if set(b) - BLOCK_KEYS:
        raise BlockError(f"{name}: BLOCK keys {sorted(set(b) - BLOCK_KEYS)} unknown")
    d = directions(name)
    ins = [p for p, x in mod.PORTS if x == "input"]
    outs = [p for p, x in mod.PORTS if x == "output"]
    if set(d.values()) - {"input", "output", "power", "ground"}:
        raise BlockError(f"{name}: port directions {sorted(set(d.values()))} not input/output/power/ground")
    if [p for p, x in mod.PORTS if x in ("power", "ground")] != list(POWER):
        raise BlockError(f"{name}: supplies are not {list(POWER)} last")
    shared = list(b.get("shared", []))
    free = [p for p in ins if p not in shared]
    chain = dict(b.get("chain", dict(zip(outs, free)) if mod.KIND == "logic" else {}))
    n = b.get("instances", DEFAULT_INSTANCES if mod.KIND == "logic" else 1)
    if not isinstance(n, int) or isinstance(n, bool) or n < 1:
        raise BlockError(f"{name}: BLOCK instances {n!r} is not a whole number >= 1")
    if not set(shared) <= set(ins) or len(set(shared)) != len(shared):
        raise BlockError(f"{name}: BLOCK shared {shared} are not distinct inputs of {ins}")
    if (not set(chain) <= set(outs) or not set(chain.values()) <= set(free)
            or len(set(chain.values())) != len(chain)):
        raise BlockError(f"{name}: BLOCK chain {chain} is not outputs {outs} into distinct "
                         f"inputs {free}")
    if mod.KIND != "logic" and (chain or shared or (mod.KIND == "tie" and ins)):
        raise BlockError(f"{name}: a {mod.KIND} cell takes no chain, shared or inputs")
    reads = b.get("reads")
    if reads is not None:
        if (not isinstance(reads, dict) or set(reads) - {"cells", "pins", "next"}
                or not reads.get("cells") or not reads.get("pins")):
            raise BlockError(f"{name}: BLOCK reads {reads!r} is not {{cells, pins[, next]}}")
        fed = list(reads["pins"]) + list(reads.get("next", {}))
        if not set(fed) <= set(ins) or len(set(fed)) != len(fed) or set(fed) & set(shared):
            raise BlockError(f"{name}: BLOCK reads feeds {fed}, not distinct unshared inputs of {ins}")
        if "chain" in b or "instances" in b:
            raise BlockError(f"{name}: a cell that reads others takes no chain or instances")
        chain, n = {}, len(reads["cells"])
    return {"instances": n, "chain": chain, "shared": shared, "ins": ins, "outs": outs,
            "reads": reads}


def lef_macros(path: Path) -> set:
    return set(re.findall(r"^MACRO\s+(\S+)", Path(path).read_text(errors="replace"), re.M))


def liberty_cells(path: Path) -> set:
    return set(re.findall(r"^\s*cell\s*\(\s*\"?([^\"\s)]+)\"?\s*\)",
                          Path(path).read_text(errors="replace"), re.M))


def gds_cells(path: Path) -> set:
    import klayout.db as kdb
    ly = kdb.Layout()
    ly.read(str(path))
    return {c.name for c in ly.each_cell() if not c.is_empty()}


def real_inputs() -> Inputs:
    """The library's own views; `missing` lists every file that is absent and
    every row cell absent from a file that exists (LEF MACRO, Liberty cell at
    each corner, GDS cell, .SUBCKT in its CDL)."""
    kinds = row_cells()
    names = CELLS
    lib = {c: LIB_DIR / f"{spec()['corners'][c]['liberty']}.lib" for c in corners()}
    inp = Inputs(
        lef=[tech_lef(), LIB_DIR / f"{spec()['library']}.lef"],
        liberty=lib,
        gds=build_dir("gds") / f"{spec()['library']}_cells.gds",
        cdl={n: cell_dir(n) / f"{n}.cdl" for n in names},
        logic=[n for k in NETLIST_KINDS for n in kinds[k]], tap=kinds["tap"][0],
        fill=kinds["fill"],
        ports={n: [p for p, _ in cell_module(n).PORTS] for n in names},
        names={n: n for n in names},
    )
    files = [*inp.lef, *inp.liberty.values(), inp.gds, *inp.cdl.values(),
             *(rc_rules(c) for c in corners())]
    inp.missing = [str(f) for f in files if not Path(f).is_file()]
    holds = {inp.lef[1]: lef_macros, inp.gds: gds_cells,
             **{f: liberty_cells for f in inp.liberty.values()}}
    for f, reader in holds.items():
        if Path(f).is_file():
            have = reader(f)
            inp.missing += [f"{n} in {f}" for n in names if n not in have]
    for n, f in inp.cdl.items():
        if Path(f).is_file() and not re.search(rf"^\.SUBCKT\s+{n}\s", Path(f).read_text(), re.M | re.I):
            inp.missing.append(f".SUBCKT {n} in {f}")
    if not inp.missing:
        sizes = lef_sizes(inp.lef[1:])
        inp.fill = sorted(inp.fill, key=lambda n: -sizes[n][0])
    return inp


# --- The block's netlist, from the cells' data ------------------------------------------
@dataclass
class Plan:
    """The block's netlist: ports in order and instances (cell, name, {pin: net});
    a signal pin absent from the map is open."""
    ins: list
    outs: list
    insts: list


def short(name: str) -> str:
    return name[len("iltri_"):] if name.startswith("iltri_") else name


def plan(names: dict | None = None) -> Plan:
    """The block's netlist from CELLS (see the module doc); `names` maps a
    library cell name to the name written in the netlist."""
    kinds = row_cells()
    names = names or {}
    fanout = spec()["block"]["limits"]["max_fanout"]
    insts, outs = [], []
    free: list = []             # (instance index, pin): inputs that become block inputs
    shared: dict = {}           # shared input name -> [(instance index, pin)]
    order = [n for k in NETLIST_KINDS for n in kinds[k]]
    data = {cell: block_data(cell) for cell in order}
    read: dict = {}             # (cell, instance, pin) -> True: an output another cell reads

    def source(entry: str) -> tuple[str, int]:
        src, _, idx = entry.partition(":")
        return src, int(idx or 0)

    for cell, b in data.items():
        for entry in (b["reads"] or {}).get("cells", []):
            src, idx = source(entry)
            if src not in data or order.index(src) > order.index(cell):
                raise BlockError(f"{cell}: BLOCK reads {src}, not a logic cell listed before it")
            if not 0 <= idx < data[src]["instances"]:
                raise BlockError(f"{cell}: BLOCK reads {entry}: no such instance")
            for o in list(b["reads"]["pins"].values()) + list(b["reads"].get("next", {}).values()):
                if o not in data[src]["outs"]:
                    raise BlockError(f"{cell}: BLOCK reads {src}.{o}, not an output")
                read[(src, idx, o)] = True
    for cell in order:
        b, tie = data[cell], cell in kinds["tie"]
        into = {i: o for o, i in b["chain"].items()}
        rd = b["reads"] or {}
        for k in range(b["instances"]):
            name, conns = f"{short(cell)}_{k}", {}
            prev, last = f"{short(cell)}_{k - 1}", k == b["instances"] - 1
            for p in b["ins"]:
                if p in b["shared"]:
                    shared.setdefault(p, []).append((len(insts), p))
                elif k and p in into:
                    conns[p] = f"{prev}_{into[p]}"
                elif p in rd.get("pins", {}):
                    src, idx = source(rd["cells"][k])
                    conns[p] = f"{short(src)}_{idx}_{rd['pins'][p]}"
                elif p in rd.get("next", {}) and not last:
                    src, idx = source(rd["cells"][k + 1])
                    conns[p] = f"{short(src)}_{idx}_{rd['next'][p]}"
                else:
                    free.append((len(insts), p))
            dets = set(liberty.detector_pins(cell, cell_module(cell)))
            for p in b["outs"]:
                if read.get((cell, k, p)):
                    conns[p] = f"{name}_{p}"     # read by another cell's instance: not a block output
                    continue
                elif p in dets and p not in b["chain"]:
                    continue    # a dynamic node no detector reads: left open (see the module doc)
                if last or tie or p in b["chain"]:
                    conns[p] = f"{name}_{p}"
                if last and not tie:
                    outs.append(conns[p])
            insts.append([names.get(cell, cell), name, conns, tie])
    # tie outputs each drive the last input still waiting for a block input
    for _, name, conns, tie in insts:
        for p, net in conns.items() if tie else ():
            if not free:
                raise BlockError(f"{name}: no input left for tie output {p}")
            i, q = free.pop()
            insts[i][2][q] = net
    ins = []
    for i, p in free:
        insts[i][2][p] = f"{insts[i][1]}_{p}"
        ins.append(insts[i][2][p])
    for p, loads in shared.items():
        for g in range(0, len(loads), fanout):
            net = p if g == 0 else f"{p}_{g // fanout}"
            ins.append(net)
            for i, q in loads[g:g + fanout]:
                insts[i][2][q] = net
    ports = ins + outs
    if len(set(ports)) != len(ports) or set(ports) & set(POWER):
        raise BlockError(f"block ports not distinct: {ports}")
    return Plan(ins, outs, [tuple(x[:3]) for x in insts])


def block_ports() -> tuple[list, list]:
    p = plan()
    return p.ins, p.outs


def lvs_ports() -> list:
    """The block subcircuit's ports, in order: inputs, outputs, supplies (the
    order of the block's CDL and of the LVS port check)."""
    ins, outs = block_ports()
    return [*ins, *outs, *POWER]


def verilog(p: Plan) -> str:
    """The block's structural Verilog: one statement a declaration, every
    signal pin of each instance named (open: empty)."""
    ports = p.ins + p.outs
    wires = sorted({n for _, _, c in p.insts for n in c.values()} - set(ports))
    lines = [f"// {TOP}: every row cell of the Iltri library (generated by iltri.block)",
             f"module {TOP} ({', '.join(ports)});"]
    lines += [f"  input {x};" for x in p.ins] + [f"  output {x};" for x in p.outs]
    lines += [f"  wire {w};" for w in wires]
    for cell, name, conns in p.insts:
        pins = [q for q, d in _dirs(cell).items() if d in ("input", "output")]
        lines.append(f"  {cell} {name} (" + ", ".join(f".{q}({conns.get(q, '')})" for q in pins) + ");")
    lines.append("endmodule")
    return "\n".join(lines) + "\n"


def _dirs(cell: str) -> dict:
    """Port directions of a cell by the name written in the netlist (a --dev
    stand-in name maps back to its library cell)."""
    for n in CELLS:
        if cell in (n, DEV_PREFIX + short(n)):
            return directions(n)
    raise BlockError(f"{cell}: not a cell of the library")


def net_loads(insts: list, outs: list) -> dict:
    """Loads on each signal net: input pins of instances and block outputs."""
    loads: dict = {p: 1 for p in outs}
    for cell, _, conns in insts:
        d = _dirs(cell)
        for pin, net in conns.items():
            if d.get(pin) == "input":
                loads[net] = loads.get(net, 0) + 1
    return loads


def _count(insts: list) -> dict:
    out: dict = {}
    for c, _, _ in insts:
        out[c] = out.get(c, 0) + 1
    return out


def netlist_problems(ports: list, insts: list, routed: bool = True, names: dict | None = None) -> list:
    """The netlist against the plan from CELLS: the same ports and the same
    instances with the same signal connections; every cell of the netlist
    kinds used; no net over max_fanout; in the routed netlist also the tap
    and every fill cell (the physical cells, added by OpenROAD)."""
    names = names or {}
    want = plan(names)
    kinds = {k: [names.get(n, n) for n in v] for k, v in row_cells().items()}
    probs = []
    if set(ports) - set(POWER) != set(want.ins + want.outs):
        probs.append(f"ports {sorted(set(ports) - set(POWER))} != plan {sorted(want.ins + want.outs)}")
    known = {names.get(n, n) for n in CELLS}
    probs += [f"instance {i}: {c} is not a row cell" for c, i, _ in insts if c not in known]
    insts = [x for x in insts if x[0] in known]
    used = _count(insts)
    need = [n for k in NETLIST_KINDS for n in kinds[k]]
    need += [*kinds["tap"], *kinds["fill"]] if routed else []
    probs += [f"row cell {n} not used in the block" for n in need if not used.get(n)]
    phys = set(kinds["tap"] + kinds["fill"])
    got = {(c, i): {p: n for p, n in conns.items() if p not in POWER}
           for c, i, conns in insts if c not in phys}
    exp = {(c, i): conns for c, i, conns in want.insts}
    for key in sorted(set(got) | set(exp)):
        if got.get(key) != exp.get(key):
            probs.append(f"instance {key[1]} ({key[0]}): {got.get(key)} != plan {exp.get(key)}")
    return probs + fanout_problems(insts, want.outs)


def fanout_problems(insts: list, outs: list) -> list:
    """Nets with more loads than the specification's max_fanout."""
    fan = spec()["block"]["limits"]["max_fanout"]
    over = {n: k for n, k in net_loads(insts, outs).items() if k > fan}
    return [f"nets over max_fanout {fan}: {over}"] if over else []


# --- Constraints, from the specification -----------------------------------------------
def sdc() -> str:
    b = spec()["block"]
    s, lim, d = b["sdc"], b["limits"], b["derate"]
    clk = s["virtual_clock"]
    return "\n".join([
        "# Constraints of the Iltri block: `block` in the Iltri specification, section 4.7",
        "set_units -time ns -capacitance pF",
        f"create_clock -name {clk['name']} -period {clk['period_ns']}",
        f"set_input_delay {s['input_delay_ns']} -clock {clk['name']} [all_inputs]",
        f"set_output_delay {s['output_delay_ns']} -clock {clk['name']} [all_outputs]",
        f"set_input_transition {s['input_transition_ns']} [all_inputs]",
        f"set_load {s['output_load_pf']} [all_outputs]",
        f"set_max_transition {lim['max_transition_ns']} [current_design]",
        f"set_max_capacitance {lim['max_capacitance_pf']} [current_design]",
        f"set_max_fanout {lim['max_fanout']} [current_design]",
        f"set_timing_derate -early {d['early']}",
        f"set_timing_derate -late {d['late']}",
    ]) + "\n"


def _tcl_list(items) -> str:
    return "[list " + " ".join("{%s}" % i for i in items) + "]"


def floorplan(inp: Inputs, cell_area: float) -> dict:
    """Die and core on the template's grids: the core origin on a Metal1 track
    and a Metal2 half-pitch, whole rows and sites, sized for UTILISATION."""
    t = template()
    core = cell_area / UTILISATION
    rows = max(2, math.ceil(math.sqrt(core) / t.site_h))
    sites = math.ceil(core / rows / t.site_h / t.site_w)
    mx = 10 * t.m2_pitch            # room for the power ring and the pins
    my = 12 * t.m1_pitch
    cw, ch = sites * t.site_w, rows * t.site_h
    r = lambda v: round(v, 3)
    return dict(core=(r(mx), r(my), r(mx + cw), r(my + ch)),
                die=(0, 0, r(2 * mx + cw), r(2 * my + ch)), rows=rows, sites=sites)


def params_tcl(inp: Inputs, fp: dict, verilog_file: Path, sdc_file: Path) -> str:
    t = template()
    tap_distance = min(RULES["LU.a_ntap_dist"], RULES["LU.b_ptap_dist"])
    lines = [
        "# Parameters of the block run (generated by iltri.block from the specification)",
        f"set top {TOP}",
        f"set seed {SEED}",
        f"set lef_files {_tcl_list(inp.lef)}",
        f"set corners {_tcl_list(corners())}",
        f"set verilog {{{verilog_file}}}",
        f"set sdc {{{sdc_file}}}",
        f"set site {t.site_name}",
        f"set die_area {{{' '.join(map(str, fp['die']))}}}",
        f"set core_area {{{' '.join(map(str, fp['core']))}}}",
        f"set x_grid {{{t.m2_pitch} {t.m2_offset}}}",
        f"set y_grid {{{t.m1_pitch} 0}}",
        f"set track_layers {_tcl_list(TRACK_LAYERS)}",
        "set pin_hor_layer Metal3",
        "set pin_ver_layer Metal2",
        "set pin_min_distance 2",
        f"set tap_cell {inp.tap}",
        f"set tap_distance {tap_distance}",
        f"set fill_cells {_tcl_list(inp.fill)}",
        f"set vdd {POWER[0]}",
        f"set vss {POWER[1]}",
        f"set rail_width {t.rail_w}",
        "set ring_layers [list Metal3 Metal2]",
        "set ring_width 0.6",
        "set ring_spacing 0.6",
        f"set ring_offset {round(2 * t.m2_pitch, 3)}",
        "set place_density 0.6",
        "set route_layers Metal2-Metal4",
    ]
    for c in corners():
        lines.append(f"set liberty({c}) {{{inp.liberty[c]}}}")
        lines.append(f"set rc_rules({c}) {{{rc_rules(c)}}}")
    return "\n".join(lines) + "\n"


# --- Stand-ins for developing the flow before the library's views exist ----------------
DEV_PREFIX = "devstub_"


def dev_inputs() -> Inputs:
    """Stand-ins under build/block-dev/. If the library's LEF, GDS and CDL
    exist, only the Liberty is a stand-in (devstub_<corner>.lib); otherwise
    also a LEF, GDS and CDL of devstub_* cells with the row cells' ports and
    the template's rails and no devices."""
    d = build_dir("block-dev", "inputs")
    t = template()
    kinds = row_cells()
    net = [n for k in NETLIST_KINDS for n in kinds[k]]
    real = real_inputs()
    views = [*real.lef, real.gds, *real.cdl.values()]
    if all(Path(f).is_file() for f in views):
        # the library's layout views exist: stand in for the Liberty only
        sizes = lef_sizes(real.lef[1:])
        real.liberty = standin_liberty(d, {n: n for n in net},
                                       {n: sizes[n][0] * sizes[n][1] for n in net})
        real.fill = sorted(real.fill, key=lambda n: -sizes[n][0])
        real.missing, real.dev = [], True
        return real
    width = {n: (12 if n in net else 1) * t.site_w for n in CELLS}
    names = {n: DEV_PREFIX + n.split("_", 1)[1] for n in CELLS}
    ports = {names[n]: [p for p, _ in cell_module(n).PORTS] for n in CELLS}
    shapes = {}
    for n in CELLS:
        sig = [p for p in ports[names[n]] if p not in POWER]
        rects = {"VSS": (0, -t.rail_w / 2, width[n], t.rail_w / 2),
                 "VDD": (0, t.site_h - t.rail_w / 2, width[n], t.site_h + t.rail_w / 2)}
        for j, p in enumerate(sig):
            x, y = t.m2_offset + (j + 1) * t.m2_pitch, t.m1_pitch * (5 + 2 * (j % 2))
            rects[p] = (x - 0.13, y - 0.18, x + 0.13, y + 0.18)
        shapes[names[n]] = rects
    r = lambda v: f"{v:.3f}"
    lef = ["VERSION 5.8 ;", "BUSBITCHARS \"[]\" ;", "DIVIDERCHAR \"/\" ;",
           f"SITE {t.site_name}", "  CLASS CORE ;", "  SYMMETRY Y ;",
           f"  SIZE {t.site_w} BY {t.site_h} ;", f"END {t.site_name}"]
    for n in CELLS:
        m = names[n]
        cls = "CORE" if n in net else (
            "CORE WELLTAP" if cell_module(n).KIND == "tap" else "CORE SPACER")
        lef += [f"MACRO {m}", f"  CLASS {cls} ;", "  ORIGIN 0 0 ;",
                f"  SIZE {r(width[n])} BY {t.site_h} ;", "  SYMMETRY X Y ;",
                f"  SITE {t.site_name} ;"]
        for p, direction in cell_module(n).PORTS:
            use = {"power": "POWER", "ground": "GROUND"}.get(direction, "SIGNAL")
            dirn = {"power": "INOUT", "ground": "INOUT"}.get(direction, direction.upper())
            lef += [f"  PIN {p}", f"    DIRECTION {dirn} ;", f"    USE {use} ;"]
            if use != "SIGNAL":
                lef.append("    SHAPE ABUTMENT ;")
            lef += ["    PORT", "      LAYER Metal1 ;",
                    "        RECT " + " ".join(r(v) for v in shapes[m][p]) + " ;",
                    "    END", f"  END {p}"]
        lef.append(f"END {m}")
    lef.append("END LIBRARY")
    (d / "devstub.lef").write_text("\n".join(lef) + "\n")

    import klayout.db as kdb
    ly = kdb.Layout()
    ly.dbu = 0.001
    li = {k: ly.layer(*v) for k, v in LAYERS.items()}
    for m, rects in shapes.items():
        cell = ly.create_cell(m)
        w = rects["VSS"][2]
        cell.shapes(li["prBoundary"]).insert(kdb.DBox(0, 0, w, t.site_h))
        for p, (x0, y0, x1, y1) in rects.items():
            box = kdb.DBox(x0, y0, x1, y1)
            cell.shapes(li["Metal1"]).insert(box)
            cell.shapes(li["Metal1.pin"]).insert(box)
            cell.shapes(li["Metal1.text"]).insert(kdb.DText(p, box.center().x, box.center().y))
    ly.write(str(d / "devstub_cells.gds"))

    cdl = {}
    for m, pl in ports.items():
        cdl[m] = d / f"{m}.cdl"
        cdl[m].write_text(f"* stand-in, no devices\n.SUBCKT {m} {' '.join(pl)}\n.ENDS\n")

    libs = standin_liberty(d, {names[n]: n for n in net},
                           {names[n]: width[n] * t.site_h for n in net})
    inp = Inputs(lef=[tech_lef(), d / "devstub.lef"], liberty=libs,
                 gds=d / "devstub_cells.gds", cdl=cdl, names=names,
                 logic=[names[n] for n in net], tap=names[kinds["tap"][0]],
                 fill=[names[n] for n in kinds["fill"]], ports=ports, dev=True)
    return inp


def standin_liberty(d: Path, cells: dict, areas: dict) -> dict:
    """Stand-in Liberty per corner (devstub_<corner>.lib): every input to every
    output of each cell, one scalar delay; `cells` maps the name written to the
    library cell whose ports it copies."""
    r = lambda v: f"{v:.3f}"
    units = spec()["liberty"]["units"]
    libs = {}
    for c in corners():
        cs = spec()["corners"][c]
        lib = [f"library (devstub_{c}) {{", "  delay_model : table_lookup ;",
               f"  time_unit : \"{units['time']}\" ;", f"  voltage_unit : \"{units['voltage']}\" ;",
               f"  current_unit : \"{units['current']}\" ;",
               f"  leakage_power_unit : \"{units['leakage_power']}\" ;",
               "  capacitive_load_unit (1, pf) ;",
               f"  nom_voltage : {cs['vdd_v']} ;", f"  nom_temperature : {cs['temp_c']} ;",
               "  nom_process : 1 ;",
               "  slew_lower_threshold_pct_rise : 20 ; slew_upper_threshold_pct_rise : 80 ;",
               "  slew_lower_threshold_pct_fall : 20 ; slew_upper_threshold_pct_fall : 80 ;",
               "  input_threshold_pct_rise : 50 ; input_threshold_pct_fall : 50 ;",
               "  output_threshold_pct_rise : 50 ; output_threshold_pct_fall : 50 ;",
               f"  voltage_map (VDD, {cs['vdd_v']}) ; voltage_map (VSS, 0) ;"]
        for m, n in cells.items():
            lib += [f"  cell ({m}) {{", "    area : %s ;" % r(areas[m]),
                    "    pg_pin (VDD) { pg_type : primary_power ; voltage_name : VDD ; }",
                    "    pg_pin (VSS) { pg_type : primary_ground ; voltage_name : VSS ; }"]
            for p, direction in cell_module(n).PORTS:
                if direction == "input":
                    lib.append(f"    pin ({p}) {{ direction : input ; capacitance : 0.002 ; }}")
            ins = [p for p, dd in cell_module(n).PORTS if dd == "input"]
            for p, direction in cell_module(n).PORTS:
                if direction != "output":
                    continue
                lib.append(f"    pin ({p}) {{ direction : output ; max_capacitance : 0.1 ;")
                for i in ins:
                    lib += [f"      timing () {{ related_pin : \"{i}\" ;",
                            "        cell_rise (scalar) { values (\"0.05\") ; }",
                            "        cell_fall (scalar) { values (\"0.05\") ; }",
                            "        rise_transition (scalar) { values (\"0.04\") ; }",
                            "        fall_transition (scalar) { values (\"0.04\") ; }",
                            "      }"]
                lib.append("    }")
            lib.append("  }")
        lib.append("}")
        libs[c] = d / f"devstub_{c}.lib"
        libs[c].write_text("\n".join(lib) + "\n")
    return libs


def lef_sizes(lef_files) -> dict:
    """MACRO name -> (width, height) from the cell LEF."""
    sizes = {}
    for f in lef_files:
        macro = None
        for line in Path(f).read_text().splitlines():
            tok = line.split()
            if tok[:1] == ["MACRO"]:
                macro = tok[1]
            elif macro and tok[:1] == ["SIZE"]:
                sizes[macro] = (float(tok[1]), float(tok[3]))
            elif macro and tok[:1] == ["END"] and tok[1:2] == [macro]:
                macro = None
    return sizes


# --- Running the flow --------------------------------------------------------------------
def _run(cmd, cwd, log: Path, timeout: int) -> int:
    """A tool through the project's one launcher (`iltri.proc.run_in_group`:
    own process group, killed whole on a time-out), output to `log`; -1 on a
    time-out, -2 if the tool is missing (both noted in `log`)."""
    try:
        return run_in_group(cmd, cwd, log, timeout)
    except TimeoutError:
        return -1
    except FileNotFoundError as e:
        with open(log, "a") as fh:
            fh.write(f"\nILTRI-MISSING-TOOL {e}\n")
        return -2


def place_and_route(inp: Inputs, run: Path) -> int:
    """Write the netlist, SDC and parameters into `run` and run OpenROAD there."""
    sizes = lef_sizes(inp.lef[1:])
    need = [*inp.logic, inp.tap, *inp.fill]
    absent = [n for n in need if n not in sizes]
    if absent:
        raise BlockError(f"cells missing from the LEF: {absent}")
    p = plan(inp.names)
    v = verilog(p)
    area = sum(sizes[c][0] * sizes[c][1] for c, _, _ in p.insts)
    # taps every tap distance in each row: counted in the core area
    fp = floorplan(inp, area * 1.3)
    PLACED.update(fp)
    (run / f"{TOP}.v").write_text(v)
    (run / f"{TOP}.sdc").write_text(sdc())
    (run / "params.tcl").write_text(params_tcl(inp, fp, run / f"{TOP}.v", run / f"{TOP}.sdc"))
    return _run(["openroad", "-no_init", "-no_splash", "-threads", str(THREADS), "-exit",
                 str(FLOW_DIR / "block.tcl")], run, run / "openroad.log", OPENROAD_TIMEOUT_S)


def merge_gds(inp: Inputs, run: Path) -> Path:
    """The routed DEF and the cells' GDS into one GDS (KLayout's DEF reader with
    the kit's layer map: wires on datatype 0, pins on datatype 2 with their
    names on datatype 25, as the cells draw theirs). Each LEF MACRO is filled
    by the GDS cell of the same name; a macro without one is an error."""
    import klayout.db as kdb
    cells = kdb.Layout()
    cells.read(str(inp.gds))
    # The cells' own pin names stay out of the block: the kit's LVS runs flat,
    # where a cell's pin text joins the name of the block net it lies on
    # ("AT|A_T"), and its strict port check wants each block port on a net of
    # exactly the port's name. The pin shapes (datatype 2) stay.
    for name, (layer, dt) in LAYERS.items():
        if name.endswith(".text"):
            li = cells.find_layer(layer, dt)
            if li is not None:
                for c in cells.each_cell():
                    c.shapes(li).clear()
    opt = kdb.LoadLayoutOptions()
    cfg = opt.lefdef_config
    cfg.map_file = str(pdk_root() / "libs.tech" / "klayout" / "tech" / "sg13g2.map")
    cfg.lef_files = [str(f) for f in inp.lef]
    cfg.read_lef_with_def = False
    cfg.macro_resolution_mode = 2          # never LEF geometry: the cells' GDS
    cfg.macro_layouts = [cells]
    cfg.via_cellname_prefix = TOP + "_"
    cfg.dbu = 0.001
    cfg.produce_labels = True
    ly = kdb.Layout()
    ly.dbu = 0.001
    ly.read(str(run / f"{TOP}.def"), opt)
    used = {ly.cell(i.cell_index).name for i in ly.top_cell().each_inst()}
    empty = [n for n in sorted(used) if ly.cell(n) is None or ly.cell(n).is_empty()]
    if empty:
        raise BlockError(f"cells without layout in {inp.gds}: {empty}")
    if ly.top_cell().name != TOP:
        raise BlockError(f"top cell is {ly.top_cell().name}, not {TOP}")
    # every block port: a pin shape (datatype 2) under a text of its name (datatype 25)
    ports, _ = parse_routed_verilog((run / f"{TOP}.routed.v").read_text())
    labels = set()
    top = ly.top_cell()
    for li in ly.layer_indexes():
        info = ly.get_info(li)
        pin_li = ly.find_layer(info.layer, 2) if info.datatype == 25 else None
        if pin_li is None:
            continue
        for t in top.shapes(li).each():
            spot = kdb.Box(t.text_pos, t.text_pos).enlarged(1, 1)
            if t.is_text() and any(True for _ in top.shapes(pin_li).each_overlapping(spot)):
                labels.add(t.text_string)
    unpinned = [p for p in [*ports, *POWER] if p not in labels]
    if unpinned:
        raise BlockError(f"block ports without a labelled pin in the GDS: {unpinned}")
    out = run / f"{TOP}.gds"
    ly.write(str(out))
    return out


_ID = r"[A-Za-z_][A-Za-z0-9_$]*"


def parse_routed_verilog(text: str) -> tuple[list, list]:
    """(ports, instances) of OpenROAD's write_verilog output; instances are
    (cell, name, {pin: net}). Any statement it does not know is an error."""
    body = re.sub(r"//[^\n]*", "", text)
    m = re.search(rf"module\s+({_ID})\s*\(([^)]*)\)\s*;(.*)endmodule", body, re.S)
    if not m or m.group(1) != TOP:
        raise BlockError(f"routed netlist: no module {TOP}")
    ports = [p.strip() for p in m.group(2).split(",") if p.strip()]
    insts, declared = [], set()
    for stmt in (x.strip() for x in m.group(3).split(";")):
        if not stmt:
            continue
        d = re.fullmatch(rf"(input|output|inout|wire)\s+({_ID})", stmt)
        if d:
            declared.add(d.group(2))
            continue
        i = re.fullmatch(rf"({_ID})\s+({_ID})\s*\((.*)\)", stmt, re.S)
        if not i:
            raise BlockError(f"routed netlist: cannot read {stmt[:60]!r}")
        conns = {}
        for c in (x.strip() for x in i.group(3).split(",") if x.strip()):
            cm = re.fullmatch(rf"\.({_ID})\s*\(\s*({_ID})?\s*\)", c)
            if not cm:
                raise BlockError(f"routed netlist: cannot read pin {c!r} of {i.group(2)}")
            if cm.group(2):
                conns[cm.group(1)] = cm.group(2)
        insts.append((i.group(1), i.group(2), conns))
    if set(ports) - declared:
        raise BlockError(f"routed netlist: undeclared ports {set(ports) - declared}")
    return ports, insts


def subckt_pins(cdl_text: str, cell: str) -> list:
    """The pin order of `.SUBCKT cell` in a CDL file (continuation lines joined)."""
    text = re.sub(r"\n\+", " ", cdl_text)
    m = re.search(rf"^\.SUBCKT\s+{re.escape(cell)}\s+([^\n]*)$", text, re.M | re.I)
    if not m:
        raise BlockError(f"no .SUBCKT {cell} in its CDL")
    return [p for p in m.group(1).split() if "=" not in p]


def block_cdl(inp: Inputs, run: Path) -> Path:
    """The block's CDL for LVS: the cells' committed CDL, then the block's
    subcircuit written from the routed netlist (taps and fillers included).
    A pin left open gets a net of its own."""
    routed, insts = parse_routed_verilog((run / f"{TOP}.routed.v").read_text())
    ports = lvs_ports()
    if set(routed) - set(POWER) != set(ports) - set(POWER):
        raise BlockError(f"routed netlist ports {sorted(routed)} are not the block's {ports}")
    used = sorted({c for c, _, _ in insts})
    out = [f"* {TOP}: cells' CDL, then the block from the routed netlist (iltri.block)"]
    pins = {}
    for c in used:
        if c not in inp.cdl:
            raise BlockError(f"routed netlist uses {c}, which has no CDL")
        text = Path(inp.cdl[c]).read_text()
        pins[c] = subckt_pins(text, c)
        if pins[c] != inp.ports[c]:
            raise BlockError(f"{c}: CDL pins {pins[c]} differ from the cell's ports {inp.ports[c]}")
        out.append(text.strip())
    out.append(f".SUBCKT {TOP} {' '.join(ports)}")
    for c, name, conns in insts:
        unknown = set(conns) - set(pins[c])
        if unknown:
            raise BlockError(f"{name}: pins {unknown} not in {c}")
        nets = [conns.get(p, f"{name}_{p}_open") for p in pins[c]]
        out.append(f"X{name} {' '.join(nets)} {c}")
    out.append(".ENDS")
    f = run / f"{TOP}.cdl"
    f.write_text("\n".join(out) + "\n")
    return f


def run_drc(run: Path) -> drc.Verdict:
    """The kit's DRC on the block's GDS, by the cells' gate (`iltri.drc.run_drc`:
    --no_density, every other rule, one thread, all its checks) in run/drc."""
    return drc.run_drc(run / f"{TOP}.gds", TOP, drc_dir(run))


def run_lvs(run: Path) -> list:
    """The kit's LVS of the block's GDS against its CDL in a fresh run/lvs, by
    the cells' launcher and verdict (`iltri.lvs`): exit code, log and .lvsdb,
    every pair Match, each block port paired by name. Returns the problems."""
    d = lvs_dir(run)
    shutil.rmtree(d, ignore_errors=True)      # the kit appends to an old log
    d.mkdir(parents=True)
    try:
        lvs.launch_kit(run / f"{TOP}.gds", run / f"{TOP}.cdl", TOP, d)
    except lvs.LvsError as e:
        return [f"LVS: {e}"]
    return lvs_judge(run)


def lvs_judge(run: Path) -> list:
    """The verdict of a finished block LVS run folder (run/lvs)."""
    try:
        return [f"LVS: {p}" for p in lvs.kit_verdict(lvs_dir(run), TOP, lvs_ports())]
    except lvs.LvsError as e:
        return [f"LVS: {e}"]


# --- Reading back what the run did ---------------------------------------------------------
_NUM = r"(-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?)"
TOL = 1e-6              # SDC values are written with four decimals


def _close(a: float, b: float) -> bool:
    return abs(a - b) <= TOL


def parse_sdc(text: str) -> dict:
    """The SDC that OpenSTA held (write_sdc). Every line must be known."""
    out = {"design": None, "clocks": {}, "input_delay": {}, "output_delay": {},
           "input_transition": {}, "load": {}, "limits": {}, "derate": {}, "unparsed": []}
    port = r"\[get_ports \{?([^}\]\s]+)\}?\]"
    pats = [
        (r"current_design (\S+)", lambda m: out.__setitem__("design", m[1])),
        (rf"create_clock -name (\S+) -period {_NUM}",
         lambda m: out["clocks"].__setitem__(m[1], float(m[2]))),
        (rf"set_input_delay {_NUM} -clock \[get_clocks \{{(\S+)\}}\] -add_delay {port}",
         lambda m: out["input_delay"].setdefault(m[3], []).append((float(m[1]), m[2]))),
        (rf"set_output_delay {_NUM} -clock \[get_clocks \{{(\S+)\}}\] -add_delay {port}",
         lambda m: out["output_delay"].setdefault(m[3], []).append((float(m[1]), m[2]))),
        (rf"set_input_transition {_NUM} {port}",
         lambda m: out["input_transition"].setdefault(m[2], []).append(float(m[1]))),
        (rf"set_load -pin_load {_NUM} {port}",
         lambda m: out["load"].setdefault(m[2], []).append(float(m[1]))),
        (rf"set_timing_derate -(early|late) {_NUM}",
         lambda m: out["derate"].setdefault(m[1], []).append(float(m[2]))),
        (rf"set_(max_transition|max_capacitance|max_fanout) {_NUM} \[current_design\]",
         lambda m: out["limits"].setdefault(m[1], []).append(float(m[2]))),
    ]
    for line in text.splitlines():
        line = line.strip()
        if not line or line.startswith("#"):
            continue
        for pat, act in pats:
            m = re.fullmatch(pat, line)
            if m:
                act(m)
                break
        else:
            out["unparsed"].append(line)
    return out


def parse_log(text: str) -> dict:
    """The run's `ILTRI` records, its errors and DRT's last violation count."""
    rec: dict = {}
    for line in text.splitlines():
        if line.startswith("ILTRI "):
            tok = line.split()[1:]
            rec.setdefault(tok[0], []).append(tok[1:])
    drt = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)", text)
    unann = re.findall(r"^Found (\d+) (partially )?unannotated drivers\.\n((?: \S+\n)*)", text, re.M)
    return {"rec": rec, "errors": re.findall(r"^\[ERROR [^\n]*|^Error: [^\n]*", text, re.M),
            "drt": int(drt[-1]) if drt else None,
            "unannotated": [(bool(p), int(n), l.split()) for n, p, l in unann]}


def check_used(run: Path, inp: Inputs) -> list:
    """Compare what the run used with the specification: the SDC OpenSTA held
    (used.sdc), and the corners, Liberty files, RC rule sets, tracks, rails and
    tap distance recorded in the log. Returns the problems (empty: all agree)."""
    b = spec()["block"]
    probs = []
    for f in ("used.sdc", "openroad.log"):
        if not (run / f).is_file():
            return [f"{f} missing"]
    u = parse_sdc((run / "used.sdc").read_text())
    probs += [f"used.sdc: unparsed line {l!r}" for l in u["unparsed"]]
    if u["design"] != TOP:
        probs.append(f"used.sdc: design {u['design']} is not {TOP}")
    clk = b["sdc"]["virtual_clock"]
    if set(u["clocks"]) != {clk["name"]}:
        probs.append(f"clocks {sorted(u['clocks'])} are not [{clk['name']}]")
    elif not _close(u["clocks"][clk["name"]], clk["period_ns"]):
        probs.append(f"clock period {u['clocks'][clk['name']]} != {clk['period_ns']}")
    ins, outs = block_ports()

    def per_port(key, ports, want, with_clock):
        got = u[key]
        if set(got) != set(ports):
            probs.append(f"{key}: on ports {sorted(got)}, expected {sorted(ports)}")
        for p, vals in got.items():
            for v in vals:
                val, c = (v if with_clock else (v, clk["name"]))
                if not _close(val, want) or c != clk["name"]:
                    probs.append(f"{key} {p}: {val} ({c}) != {want} ({clk['name']})")
    per_port("input_delay", ins, b["sdc"]["input_delay_ns"], True)
    per_port("output_delay", outs, b["sdc"]["output_delay_ns"], True)
    per_port("input_transition", ins, b["sdc"]["input_transition_ns"], False)
    per_port("load", outs, b["sdc"]["output_load_pf"], False)
    lim = {"max_transition": b["limits"]["max_transition_ns"],
           "max_capacitance": b["limits"]["max_capacitance_pf"],
           "max_fanout": b["limits"]["max_fanout"]}
    for k, want in {**lim, **{f"derate_{k}": v for k, v in b["derate"].items()}}.items():
        vals = u["derate"].get(k[7:], []) if k.startswith("derate_") else u["limits"].get(k, [])
        if not vals:
            probs.append(f"{k}: not set")
        probs += [f"{k}: {v} != {want}" for v in vals if not _close(v, want)]

    lg = parse_log((run / "openroad.log").read_text(errors="replace"))
    rec = lg["rec"]
    probs += [f"log: {e}" for e in lg["errors"]]
    if "done" not in rec:
        probs.append("log: the run did not finish")
    for key, want in (("liberty", {c: str(inp.liberty[c]) for c in corners()}),
                      ("rc", {c: str(rc_rules(c)) for c in corners()})):
        got = {}
        for r in rec.get(key, []):
            if len(r) != 2 or r[0] in got:
                probs.append(f"log: bad or repeated record {key} {r}")
                continue
            got[r[0]] = r[1]
        if got != want:
            probs.append(f"log: {key} per corner {got} != {want}")
    for c, f in {r[0]: r[1] for r in rec.get("rc", []) if len(r) == 2}.items():
        rc = b["corner_rc"].get(c)
        if rc is None or Path(f).name != f"{spec()['kit']}.{rc}.magic.rules":
            probs.append(f"log: corner {c} used RC rules {Path(f).name}, specification: {rc}")
    t = template()
    tracks = {r[0]: r[1:] for r in rec.get("tracks", [])}
    want = ["x", t.m2_pitch, t.m2_offset, "y", t.m1_pitch, 0.0]
    for layer in TRACK_LAYERS:
        g = tracks.get(layer)
        if (not g or len(g) != 6 or [g[0], g[3]] != ["x", "y"]
                or not all(_close(float(g[i]), want[i]) for i in (1, 2, 4, 5))):
            probs.append(f"log: tracks {layer} {g} != {want}")
    if set(tracks) != set(TRACK_LAYERS):
        probs.append(f"log: tracks on {sorted(tracks)}, expected {list(TRACK_LAYERS)}")
    rails = rec.get("rails", [])
    if len(rails) != 1 or rails[0][0] != "Metal1" or not _close(float(rails[0][1]), t.rail_w):
        probs.append(f"log: rails {rails} != Metal1 {t.rail_w}")
    if rec.get("filler") != [inp.fill]:
        probs.append(f"log: filler cells {rec.get('filler')}, expected [{inp.fill}] (every fill cell, widest first)")
    taps = rec.get("tapcell", [])
    lu = min(RULES["LU.a_ntap_dist"], RULES["LU.b_ptap_dist"])
    if len(taps) != 1 or taps[0][0] != inp.tap or float(taps[0][1]) > lu:
        probs.append(f"log: tapcell {taps}: not {inp.tap} within {lu} um")
    return probs


def liberty_units(path: Path) -> list:
    """The Liberty file's time and capacitance units against the specification's
    (the SDC's numbers are in these units)."""
    units = spec()["liberty"]["units"]
    text = Path(path).read_text(errors="replace")
    probs = []
    m = re.search(r'time_unit\s*:\s*"?([^";\s]+)"?', text)
    if not m or m[1].lower() != units["time"].lower():
        probs.append(f"{Path(path).name}: time_unit {m and m[1]} != {units['time']}")
    m = re.search(r"capacitive_load_unit\s*\(\s*([\d.]+)\s*,\s*(\w+)\s*\)", text)
    if not m or f"{float(m[1]):g}{m[2]}".lower() != units["capacitance"].lower():
        probs.append(f"{Path(path).name}: capacitive_load_unit {m and m.groups()} != {units['capacitance']}")
    return probs


def parse_endpoints(text: str) -> dict:
    """report_checks -format end: every endpoint's setup and hold slack."""
    out: dict = {"setup": {}, "hold": {}, "unparsed": []}
    sect = None
    for line in text.splitlines():
        s = line.strip()
        if not s or set(s) <= {"-"} or s.startswith(("Required", "Endpoint")):
            continue
        m = re.fullmatch(r"(max|min)_delay/(setup|hold) group (\S+)", s)
        if m:
            sect = m[2]
            continue
        m = re.fullmatch(rf"(\S+) \((?:output|input|[^)]*)\)\s+{_NUM}\s+{_NUM}\s+{_NUM} \((MET|VIOLATED)\)", s)
        if m and sect:
            out[sect][m[1]] = float(m[4])
            continue
        out["unparsed"].append(s)
    return out


def parse_limits(text: str) -> dict:
    """report_check_types -max_slew -max_capacitance -max_fanout -format end:
    the worst pin of each check."""
    out: dict = {"unparsed": []}
    sect = None
    for line in text.splitlines():
        s = line.strip()
        if not s or set(s) <= {"-"} or s.startswith("Pin "):
            continue
        if s in ("max slew", "max capacitance", "max fanout"):
            sect = s.replace(" ", "_")
            continue
        m = re.fullmatch(rf"(\S+)\s+{_NUM}\s+{_NUM}\s+{_NUM} \((MET|VIOLATED)\)", s)
        if m and sect and sect not in out:
            out[sect] = dict(pin=m[1], limit=float(m[2]), value=float(m[3]), slack=float(m[4]))
            continue
        out["unparsed"].append(s)
    return out


def timing(run: Path) -> dict:
    """Per corner: worst setup and hold slack, TNS, and the limit checks."""
    res = {}
    _, outs = block_ports()
    for c in corners():
        r: dict = {"problems": []}
        for f in (f"endpoints.{c}.rpt", f"limits.{c}.rpt"):
            if not (run / f).is_file():
                r["problems"].append(f"{f} missing")
        if r["problems"]:
            res[c] = r
            continue
        e = parse_endpoints((run / f"endpoints.{c}.rpt").read_text())
        lim = parse_limits((run / f"limits.{c}.rpt").read_text())
        r["problems"] += [f"endpoints.{c}.rpt: unparsed {l!r}" for l in e["unparsed"]]
        r["problems"] += [f"limits.{c}.rpt: unparsed {l!r}" for l in lim["unparsed"]]
        for k in ("setup", "hold"):
            if set(e[k]) != set(outs):
                r["problems"].append(f"{c} {k}: endpoints {sorted(e[k])} != outputs {sorted(outs)}")
            sl = list(e[k].values())
            r[f"{k}_wns"] = min(sl) if sl else None
            r[f"{k}_tns"] = sum(min(0.0, v) for v in sl)
            if sl and min(sl) < 0:
                r["problems"].append(f"{c} {k} slack {min(sl):.4f} ns < 0")
        for k in ("max_slew", "max_capacitance", "max_fanout"):
            if k not in lim:
                r["problems"].append(f"{c}: no {k} check reported")
                continue
            r[k] = lim[k]
            want = spec()["block"]["limits"][{"max_slew": "max_transition_ns",
                                              "max_capacitance": "max_capacitance_pf",
                                              "max_fanout": "max_fanout"}[k]]
            if lim[k]["limit"] > want + TOL:
                r["problems"].append(f"{c} {k}: limit {lim[k]['limit']} looser than {want}")
            if lim[k]["slack"] < 0 or lim[k]["value"] > lim[k]["limit"] + TOL:
                r["problems"].append(f"{c} {k} violated at {lim[k]['pin']}: {lim[k]}")
        res[c] = r
    return res


# --- The gates: each reads its input from a run folder and returns its problems -------------
def drc_dir(run: Path) -> Path:
    return run / "drc"


def lvs_dir(run: Path) -> Path:
    return run / "lvs"


def drc_files(run: Path) -> list:
    """What the stored DRC verdict is read from: the kit's merged result
    database and run_drc.py's output (with the recorded exit code)."""
    return [drc_dir(run) / f"{TOP}_{TOP}_full.lyrdb", drc_dir(run) / drc.OUT_NAME]


def lvs_files(run: Path) -> list:
    """What the stored LVS verdict is read from: the kit's log and .lvsdb."""
    return [lvs_dir(run) / f"{TOP}.log", lvs_dir(run) / f"{TOP}.lvsdb"]


def gate(kind: str, run: Path, inp: Inputs | None = None) -> list:
    """Problems found by one gate in `run` (empty: the gate passes); a gate
    that cannot read its input fails."""
    try:
        return _gate(kind, run, inp)
    except (OSError, UnicodeDecodeError, ValueError, BlockError, lvs.LvsError) as e:
        return [f"{kind}: cannot read its input: {type(e).__name__}: {e}"]


def _gate(kind: str, run: Path, inp: Inputs | None) -> list:
    if kind == "used":
        return check_used(run, inp or real_inputs())
    if kind == "netlist":
        return netlist_problems(*parse_routed_verilog((run / f"{TOP}.routed.v").read_text()))
    if kind == "timing":
        return [p for r in timing(run).values() for p in r["problems"]]
    if kind == "drc":
        return [f"DRC: {r}" for r in drc.judge_folder(drc_dir(run), run / f"{TOP}.gds", TOP).reasons]
    if kind == "lvs":
        return lvs_judge(run)
    if kind == "drc_run":
        return [f"DRC: {r}" for r in run_drc(run).reasons]
    if kind == "lvs_run":
        return run_lvs(run)
    if kind == "drt":
        log = run / "openroad.log"
        lg = parse_log(log.read_text(errors="replace")) if log.is_file() else None
        if lg is None or "done" not in lg["rec"]:
            return ["detailed_route: the run's log is missing or incomplete"]
        return [] if lg["drt"] == 0 else [f"detailed_route: violations {lg['drt']}"]
    raise BlockError(f"no gate {kind}")


def spef_total_cap(spef: Path) -> float | None:
    """Sum of the *D_NET total capacitances (pF) of a SPEF file."""
    if not spef.is_file():
        return None
    caps = re.findall(rf"^\*D_NET \S+ {_NUM}", spef.read_text(), re.M)
    return sum(float(c) for c in caps) if caps else None


def design_area(log_text: str) -> tuple:
    m = re.search(rf"Design area {_NUM} um\^2 {_NUM}% utilization", log_text)
    return (float(m[1]), float(m[2])) if m else (None, None)


def flow(dev: bool = False) -> tuple[list, dict]:
    """Run the whole flow; return (report lines, results)."""
    t0 = time.time()
    res: dict = {"fail": []}
    fail = res["fail"]
    inp = dev_inputs() if dev else real_inputs()
    run = build_dir("block-dev", "run") if dev else build_dir("block")
    for p in run.iterdir():
        shutil.rmtree(p) if p.is_dir() else p.unlink()
    if inp.missing:
        fail += [f"input missing: {m}" for m in inp.missing]
        return _report(inp, run, res, t0), res
    for f in inp.liberty.values():
        fail += liberty_units(f)
    rc = place_and_route(inp, run)
    log_text = (run / "openroad.log").read_text(errors="replace")
    lg = parse_log(log_text)
    res["openroad_rc"] = rc
    if rc != 0 or "done" not in lg["rec"]:
        fail.append(f"OpenROAD failed (exit {rc}); see {run / 'openroad.log'}")
        return _report(inp, run, res, t0), res
    res["drt"] = lg["drt"]
    fail += gate("drt", run)
    if (run / "drt.rpt").is_file() and (run / "drt.rpt").read_text().strip():
        fail.append("detailed_route: drt.rpt lists violations")
    # a driver without parasitics is only allowed where its pin has no net
    ports, insts = parse_routed_verilog((run / f"{TOP}.routed.v").read_text())
    open_pins = {f"{i}/{p}" for c, i, conns in insts for p, d in _dirs(c).items()
                 if d == "output" and p not in conns}
    un = lg["unannotated"]
    if (len(un) != 2 or [u[0] for u in un] != [False, True] or any(len(u[2]) != u[1] for u in un)
            or set(un[0][2]) != open_pins or un[1][1] != 0):
        fail.append(f"parasitics: unannotated drivers {un}, open pins {sorted(open_pins)}")
    fail += [f"specification: {p}" for p in gate("used", run, inp)]
    res["area"], res["util"] = design_area(log_text)
    res.update(die=PLACED["die"], rows=PLACED["rows"], sites=PLACED["sites"])
    res["cells"] = _count(insts)
    fail += [f"netlist: {p}" for p in netlist_problems(ports, insts, names=inp.names)]
    res["max_net_fanout"] = max(net_loads(insts, block_ports()[1]).values())
    res["timing"] = timing(run)
    for c, r in res["timing"].items():
        fail += r["problems"]
    res["spef_cap_pf"] = {c: spef_total_cap(run / f"{TOP}.{c}.spef") for c in corners()}
    try:
        merge_gds(inp, run)          # run/iltri_block.gds
        block_cdl(inp, run)          # run/iltri_block.cdl
    except BlockError as e:
        fail.append(str(e))
        return _report(inp, run, res, t0), res
    res["drc"] = run_drc(run)
    fail += [f"DRC: {r}" for r in res["drc"].reasons]
    res["lvs"] = run_lvs(run)
    fail += res["lvs"]
    return _report(inp, run, res, t0), res


def _report(inp: Inputs, run: Path, res: dict, t0: float) -> list:
    b = spec()["block"]
    lines = [f"Iltri block {TOP} (Iltri specification, section 4.7)"
             + ("  [STAND-INS, not the library]" if inp.dev else ""),
             f"run folder: {run}",
             "netlist: " + ", ".join(f"{c} x{k}" for c, k in _count(plan(inp.names).insts).items())
             + f"; taps {inp.tap}; fill {', '.join(inp.fill)} (widest first)"]
    if "cells" in res:
        lines.append("cells: " + ", ".join(f"{c} x{k}" for c, k in sorted(res["cells"].items())))
    if res.get("area") is not None:
        lines.append(f"die {res['die'][2]} x {res['die'][3]} um, core {res['rows']} rows x "
                     f"{res['sites']} sites; cell area {res['area']} um2 without fillers, "
                     f"utilisation {res['util']} %")
    if "drt" in res:
        lines.append(f"detailed_route violations: {res['drt']}")
    if "max_net_fanout" in res:
        lines.append(f"largest net fanout (netlist): {res['max_net_fanout']} (max_fanout {b['limits']['max_fanout']})")
    for c, r in res.get("timing", {}).items():
        f = lambda k: "-" if r.get(k) is None else f"{r[k]:.4f}"
        lim = lambda k: ("-" if k not in r else
                         f"{r[k]['value']:g}/{r[k]['limit']:g} at {r[k]['pin']}")
        lines.append(f"timing {c} (RC {b['corner_rc'][c]}, derate {b['derate']['early']}/{b['derate']['late']}): "
                     f"setup WNS {f('setup_wns')} TNS {f('setup_tns')} ns, "
                     f"hold WNS {f('hold_wns')} TNS {f('hold_tns')} ns; "
                     f"max slew {lim('max_slew')}, max cap {lim('max_capacitance')}, "
                     f"max fanout (timer) {lim('max_fanout')}")
    if "spef_cap_pf" in res:
        lines.append("extracted wire capacitance (pF): " + ", ".join(
            f"{c} {v:.5f}" if v is not None else f"{c} none" for c, v in res["spef_cap_pf"].items()))
    if "drc" in res:
        lines.append(f"DRC (kit, --no_density, {drc.THREADS} thread): {res['drc'].line()}")
    if "lvs" in res:
        lines.append("LVS (kit, log and .lvsdb, ports by name): "
                     + ("PASS" if not res["lvs"] else "FAIL: " + "; ".join(res["lvs"])))
    lines.append(f"run time: {time.time() - t0:.0f} s")
    ok = "PASS ON STAND-INS (not the block's sign-off)" if inp.dev else "PASS"
    lines.append("RESULT: " + (ok if not res["fail"] else "FAIL"))
    lines += [f"  FAIL {f}" for f in res["fail"]]
    return lines


# --- The sign-off verdict file ------------------------------------------------------------
SIGNOFF_JSON = "block.json"


def _sha256(path: Path) -> str | None:
    return fresh.sha256(path) if Path(path).is_file() else None


def signoff_judged(run: Path) -> dict:
    """role -> path of each file a sign-off verdict is made from or read from."""
    return {"gds": run / f"{TOP}.gds", "cdl": run / f"{TOP}.cdl",
            **{f"drc:{f.name}": f for f in drc_files(run)},
            **{f"lvs:{f.name}": f for f in lvs_files(run)},
            f"lvs:{lvs.OUT_NAME}": lvs_dir(run) / lvs.OUT_NAME}


def signoff_sources(inp: Inputs | None = None) -> list[Path]:
    """What the block's GDS and CDL are made from: the block's code with every
    project module it imports, its Tcl, the specification, the library views
    it reads, and what the cells' GDS is made from (every cell's sources and
    the layout step's code), so that a verdict older than a changed stick
    diagram is refused even while the cells' GDS has not been remade."""
    inp = inp or real_inputs()
    return [*module_sources("iltri.block"), *sorted(FLOW_DIR.glob("*.tcl")), ROOT / "spec" / "iltri-spec.yaml",
            *map(Path, inp.lef), *map(Path, inp.liberty.values()), Path(inp.gds),
            *map(Path, inp.cdl.values()), *cell_sources(CELLS), *module_sources("iltri.layout")]


def signoff_dict(run: Path, res: dict) -> dict:
    d = res.get("drc")
    return {"top": TOP, "run": str(run.resolve()),
            "drc": None if d is None else {"passed": d.passed, "reasons": list(d.reasons),
                                           "violations": d.violations, "rc": d.rc, "line": d.line()},
            "lvs": None if "lvs" not in res else {"passed": not res["lvs"], "problems": list(res["lvs"])},
            "files": {k: {"path": str(Path(f).resolve()), "sha256": _sha256(f)}
                      for k, f in signoff_judged(run).items()}}


def check_signoff(report: Path, run: Path, inp: Inputs | None = None) -> tuple[dict | None, list]:
    """(the sign-off verdict file's data or None, its problems): missing,
    garbled, without a DRC or LVS verdict, older than a file it judged or a
    source of the GDS and CDL, made from another run folder, or a file it
    hashed changed since."""
    report, run = Path(report), Path(run)
    if not report.is_file():
        return None, [f"sign-off verdict file missing: {report} (run `python3 -m iltri.block`)"]
    try:
        data = json.loads(report.read_text())
    except (ValueError, OSError) as exc:
        return None, [f"sign-off verdict file does not parse: {exc}"]
    ok = (isinstance(data, dict) and isinstance(data.get("files"), dict)
          and isinstance(data.get("drc"), dict) and isinstance(data.get("lvs"), dict)
          and isinstance(data["drc"].get("passed"), bool) and isinstance(data["drc"].get("reasons"), list)
          and isinstance(data["lvs"].get("passed"), bool) and isinstance(data["lvs"].get("problems"), list))
    if not ok:
        return None, ["sign-off verdict file lacks a DRC or LVS verdict (keys or types wrong)"]
    probs = []
    if Path(data.get("run", "")) != run.resolve():
        probs.append(f"sign-off verdicts are of run folder {data.get('run')}, not {run}")
    if data.get("top") != TOP:
        probs.append(f"sign-off verdicts are of top {data.get('top')!r}, not {TOP}")
    judged = signoff_judged(run)
    try:
        sources = signoff_sources(inp)
    except Exception as exc:  # noqa: BLE001 - sources that cannot be listed are a problem
        probs.append(f"sources of the block cannot be listed: {exc}")
        sources = []
    probs += fresh.older_than(report, [*judged.values(), *sources], "sign-off verdict file")
    for k, f in judged.items():
        h = data["files"].get(k)
        if not isinstance(h, dict) or Path(h.get("path", "")) != Path(f).resolve():
            probs.append(f"{k}: the verdict did not judge {f}")
        elif Path(f).is_file() and _sha256(f) != h.get("sha256"):
            probs.append(f"{f} changed since the verdict")
    return data, probs


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python3 -m iltri.block", description=__doc__.split("\n\n")[0])
    ap.add_argument("--dev", action="store_true", help="run on stand-ins (build/block-dev/)")
    args = ap.parse_args(argv)
    signoff = build_dir("reports") / SIGNOFF_JSON
    if not args.dev:
        signoff.unlink(missing_ok=True)         # no old verdict survives a failed run
    try:
        lines, res = flow(dev=args.dev)
    except (BlockError, FileNotFoundError, OSError) as e:
        lines, res = [f"Iltri block {TOP}", "RESULT: FAIL", f"  FAIL {e}"], {"fail": [str(e)]}
    text = "\n".join(lines) + "\n"
    print(text, end="")
    name = "block-dev.txt" if args.dev else "block.txt"
    (build_dir("reports") / name).write_text(text)
    if not args.dev and ("drc" in res or "lvs" in res):
        signoff.write_text(json.dumps(signoff_dict(build_dir("block"), res), indent=1) + "\n")
    return 1 if res["fail"] else 0


if __name__ == "__main__":
    sys.exit(main())
