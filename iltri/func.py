"""Functional check after extraction (Iltri specification, section 4.3).

Logic cells. The cell's VECTORS (a list of steps, each {"in": {pin: 0/1},
"out": {pin: 0/1}}) run twice:
- in ngspice on the extracted netlist (`iltri.extract`, RC corner of the
  simulation corner) at the typical and the slow corner. Each input is driven
  through an inverter of the kit's devices (sg13_lv_nmos 0.74/0.13,
  sg13_lv_pmos 1.12/0.13, the kit default pre_layout) from a PWL source with
  50 ps edges, so the cell sees a realistic edge. Every output carries 5 fF to
  ground. Each step lasts STEP_NS = 2 ns; the inputs of step k change at
  k * 2 ns and every pin of SAMPLE is sampled at the end of the step,
  SAMPLE_BEFORE_NS = 0.01 ns before the next change. A level above 0.8 * VDD
  is 1, below 0.2 * VDD is 0; anything between is undecided and fails.
- in iverilog on the cell's Verilog model (the bare module of
  `iltri.verilog.module_text`), with the same steps and the same sample times;
  an x or z fails.
A step passes when both agree with each other and with the step's expected
values. A pin sampled but not given in a step's "out" must still agree between
the two. Step 0 must set every input. One verdict per cell per corner.

Power-up. Before the VECTORS (in the Verilog model, before any precharge),
each logic cell runs its power-up steps: the cell's POWERUP, or by default one step with every input
unset. A power-up step names the inputs it sets (each 0 or 1, kept by the
steps after it, as in VECTORS); every other input stays unset. In iverilog an
unset input is x (never assigned), and every SAMPLE pin must show the step's
expected value, x unless the cell says otherwise: a model that starts from a
known state (an `initial` of 0 or 1) where the circuit has none fails. In
ngspice the power-up steps run too, with an unset input held at its level of
step 0 (an analog node has no x; a dynamic cell whose step 0 holds PC and EV
at 0 so precharges in them), and nothing sampled in them is judged; they
take the first POWERUP steps of the time axis, so that the VECTORS sample
times are the same in both runs.

Cells without VECTORS (tap, fill and the other cells with no logic) get a DC
test instead, on the extracted netlist at the typical and the slow corner:
the supply VDD is swept from 0 to the corner's supply with VSS at 0 V, and the
largest supply current over the sweep must stay below DC_LIMIT_A = 1 nA (VDD
and VSS are separate nets, no path between them); and the extracted netlist
holds exactly as many devices as the cell's CDL (0 for tap and fill).

Anything that cannot run fails: a missing netlist, ngspice or iverilog, an
unread measurement, a model that does not compile, a sample that is missing.
CLI: `python3 -m iltri.func [cell ...]` prints the verdicts, writes
build/reports/func.txt and exits 1 on any miss. The report is judged only
when it is newer than everything it was made from (`report_sources`,
`iltri.fresh`).
"""
from __future__ import annotations

import os
import re
import shutil
import subprocess
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

from . import extract as pex
from . import fresh
from .cells import CELLS, cell_module
from .ngspice import SimError, corner, header, run
from .spec import BUILD, build_dir
from .verilog import module_text

CORNERS = ("typ", "slow")
STEP_NS = 2.0
EDGE_NS = 0.05
SAMPLE_BEFORE_NS = 0.01
TSTEP_NS = 0.005
LOAD_F = 5e-15
HI_FRAC, LO_FRAC = 0.8, 0.2
DC_LIMIT_A = 1e-9
DRIVER = {"sg13_lv_nmos": "w=0.74u l=0.13u", "sg13_lv_pmos": "w=1.12u l=0.13u"}


@dataclass
class Verdict:
    cell: str
    corner: str
    ok: bool
    kind: str                     # "vectors" or "dc"
    notes: list[str] = field(default_factory=list)
    seconds: float = 0.0

    def line(self) -> str:
        head = f"{self.cell:22s} {self.corner:5s} {self.kind:7s} {'PASS' if self.ok else 'FAIL'}"
        return head + f"  ({self.seconds:.1f} s)" + "".join(f"\n    {n}" for n in self.notes)


def _shown(path: Path) -> str:
    path = Path(path).resolve()
    try:
        return str(path.relative_to(BUILD.resolve()))
    except ValueError:
        return str(path)


def level(v: float, vdd: float) -> str:
    """'1' above HI_FRAC*vdd, '0' below LO_FRAC*vdd, else 'u' (undecided)."""
    if v > HI_FRAC * vdd:
        return "1"
    if v < LO_FRAC * vdd:
        return "0"
    return "u"


def _pins(cell: str) -> tuple[list[str], list[str], list[str]]:
    m = cell_module(cell)
    ins = [n for n, d in m.PORTS if d == "input"]
    outs = [n for n, d in m.PORTS if d in ("output", "inout")]
    return ins, outs, list(m.SAMPLE)


def steps(cell: str) -> list[dict[str, int]]:
    """The input levels of every step, each step complete (inputs a step does
    not give keep their level); raises on a vector that names no such pin."""
    m = cell_module(cell)
    ins, outs, sample = _pins(cell)
    if not m.VECTORS:
        raise ValueError(f"{cell}: no VECTORS")
    bad = [p for p in sample if p not in outs]
    if bad:
        raise ValueError(f"{cell}: SAMPLE pins that are not outputs: {bad}")
    cur: dict[str, int] = {}
    out = []
    for k, st in enumerate(m.VECTORS):
        for p, v in st["in"].items():
            if p not in ins or v not in (0, 1):
                raise ValueError(f"{cell}: step {k}: input {p}={v!r} not an input level")
            cur[p] = v
        for p, v in st.get("out", {}).items():
            if p not in outs or v not in (0, 1):
                raise ValueError(f"{cell}: step {k}: output {p}={v!r} not an output level")
        if k == 0 and set(cur) != set(ins):
            raise ValueError(f"{cell}: step 0 leaves inputs unset: {sorted(set(ins) - set(cur))}")
        out.append(dict(cur))
    return out


def powerup(cell: str) -> list[dict]:
    """The power-up steps, each {"in": {pin: 0/1} (every input set so far),
    "out": {pin: "x" / 0 / 1} (every SAMPLE pin)}: the cell's POWERUP, or one
    step with every input unset and every SAMPLE pin expected x. Raises on an
    empty list, a pin that is not an input or a SAMPLE pin, or a level that
    is not one."""
    m = cell_module(cell)
    ins, _, sample = _pins(cell)
    given = getattr(m, "POWERUP", None)
    if given is None:
        given = [{"in": {}, "out": {p: "x" for p in sample}}]
    if not given:
        raise ValueError(f"{cell}: no power-up step")
    cur: dict[str, int] = {}
    out = []
    for j, st in enumerate(given):
        for p, v in st.get("in", {}).items():
            if p not in ins or v not in (0, 1):
                raise ValueError(f"{cell}: power-up step {j}: input {p}={v!r} not an input level")
            cur[p] = v
        want = st.get("out", {})
        if set(want) != set(sample) or any(v not in ("x", 0, 1) for v in want.values()):
            raise ValueError(f"{cell}: power-up step {j}: out must give every SAMPLE pin "
                             f"x, 0 or 1: {want}")
        out.append({"in": dict(cur), "out": {p: str(v) for p, v in want.items()}})
    return out


def sample_times_ns(n_steps: int, first: int = 0) -> list[float]:
    """Sample times of steps first .. first + n_steps - 1 of the time axis."""
    return [round((k + 1) * STEP_NS - SAMPLE_BEFORE_NS, 6)
            for k in range(first, first + n_steps)]


def _run_root(cell: str) -> Path:
    """The default run folder: build/func/<cell>, or under pytest-xdist
    build/func/<worker>/<cell>, so that two workers never share one."""
    worker = os.environ.get("PYTEST_XDIST_WORKER")
    return build_dir("func", worker, cell) if worker else build_dir("func", cell)


# ---------------------------------------------------------------- ngspice
def _pwl(levels: list[int]) -> str:
    """PWL of the driver's input: the complement of the wanted pin level,
    changing with an EDGE_NS ramp at each step start."""
    pts = [f"0 {{vdd*{1 - levels[0]}}}"]
    for k in range(1, len(levels)):
        if levels[k] != levels[k - 1]:
            t = k * STEP_NS
            pts.append(f"{t:.4f}n {{vdd*{1 - levels[k - 1]}}}")
            pts.append(f"{t + EDGE_NS:.4f}n {{vdd*{1 - levels[k]}}}")
    return "PWL(" + " ".join(pts) + ")"


def vector_deck(cell: str, corner_name: str, netlist: Path) -> tuple[str, list[str]]:
    """The ngspice deck of the vector run and its measure names."""
    m = cell_module(cell)
    ins, outs, sample = _pins(cell)
    seq = steps(cell)
    pu = powerup(cell)
    ports = [n for n, _ in m.PORTS]
    lines = [f"* {cell}: functional vectors on the extracted netlist, corner {corner_name}",
             f"* the first {len(pu)} step(s) are the power-up, not judged (unset inputs at "
             "their step-0 level)",
             header(corner_name),
             f".include {Path(netlist).resolve()}",
             "Vdd VDD 0 {vdd}", "Vss VSS 0 0", "Vdrv VDRV 0 {vdd}",
             f"Xdut {' '.join(ports)} {cell}"]
    for p in ins:
        levels = [st["in"].get(p, seq[0][p]) for st in pu] + [s[p] for s in seq]
        lines += [f"Vin_{p} {p}_drv 0 {_pwl(levels)}",
                  f"Xdrvn_{p} {p} {p}_drv 0 0 sg13_lv_nmos {DRIVER['sg13_lv_nmos']}",
                  f"Xdrvp_{p} {p} {p}_drv VDRV VDRV sg13_lv_pmos {DRIVER['sg13_lv_pmos']}"]
    for p in outs:
        lines.append(f"Cload_{p} {p} 0 {LOAD_F:.3g}")
    meas = []
    for k, t in enumerate(sample_times_ns(len(seq), len(pu))):
        for p in sample:
            name = f"s{k}_{p}".lower()
            meas.append(name)
            lines.append(f".meas tran {name} find v({p}) at={t}n")
    lines += [f".tran {TSTEP_NS}n {(len(pu) + len(seq)) * STEP_NS}n", ".end"]
    return "\n".join(lines) + "\n", meas


def spice_samples(cell: str, corner_name: str, netlist: Path, run_dir: Path,
                  volts: list | None = None) -> list[dict[str, str]]:
    """Levels ('0', '1', 'u') of each SAMPLE pin at the end of each step; the
    sampled voltages / VDD are appended to `volts` as (fraction, step, pin)."""
    netlist = Path(netlist)
    if not netlist.is_file():
        raise SimError(f"netlist not found: {netlist}")
    deck, meas = vector_deck(cell, corner_name, netlist)
    vals = run(deck, run_dir, meas, name="vectors")
    vdd = corner(corner_name)["vdd_v"]
    _, _, sample = _pins(cell)
    n = len(steps(cell))
    if volts is not None:
        volts += [(vals[f"s{k}_{p}".lower()] / vdd, k, p) for k in range(n) for p in sample]
    return [{p: level(vals[f"s{k}_{p}".lower()], vdd) for p in sample} for k in range(n)]


# ---------------------------------------------------------------- iverilog
def testbench(cell: str) -> str:
    """A Verilog testbench applying the power-up steps (lines "P j pin v"; an
    input not yet set is never assigned, so it is x) and then the steps
    (lines "S k pin v"), printing each SAMPLE pin at the same times as the
    ngspice run."""
    m = cell_module(cell)
    ins, outs, sample = _pins(cell)
    seq = steps(cell)
    pu = powerup(cell)
    sig = [n for n, d in m.PORTS if d not in ("power", "ground")]
    ps = lambda ns: int(round(ns * 1000))  # noqa: E731
    lines = ["`timescale 1ns/1ps", "module iltri_func_tb;"]
    lines += [f"  reg {p};" for p in ins]
    lines += [f"  wire {p};" for p in outs]
    lines.append(f"  {cell} dut (" + ", ".join(f".{p}({p})" for p in sig) + ");")
    lines.append("  initial begin")
    t_now = 0
    for j, (st, ts) in enumerate(zip(pu, sample_times_ns(len(pu)))):
        t_step = ps(j * STEP_NS)
        if t_step > t_now:
            lines.append(f"    #{(t_step - t_now) / 1000:.3f};")
            t_now = t_step
        if st["in"]:
            lines.append("    " + " ".join(f"{p} = 1'b{v};" for p, v in st["in"].items()))
        lines.append(f"    #{(ps(ts) - t_now) / 1000:.3f};")
        t_now = ps(ts)
        for p in sample:
            lines.append(f'    $display("P {j} {p} %b", {p});')
    for k, (st, ts) in enumerate(zip(seq, sample_times_ns(len(seq), len(pu)))):
        t_step = ps((len(pu) + k) * STEP_NS)
        if t_step > t_now:
            lines.append(f"    #{(t_step - t_now) / 1000:.3f};")
            t_now = t_step
        lines.append("    " + " ".join(f"{p} = 1'b{st[p]};" for p in ins))
        lines.append(f"    #{(ps(ts) - t_now) / 1000:.3f};")
        t_now = ps(ts)
        for p in sample:
            lines.append(f'    $display("S {k} {p} %b", {p});')
    lines += ['    $display("END");', "    $finish;", "  end", "endmodule"]
    return "\n".join(lines) + "\n"


def verilog_samples(cell: str, run_dir: Path, model: str | None = None,
                    powerup_out: list | None = None) -> list[dict[str, str]]:
    """Values ('0', '1', 'x', 'z') of each SAMPLE pin at the end of each step
    in iverilog; `model` replaces the cell's Verilog model text (tests). The
    values of the power-up steps are appended to `powerup_out`, one dict a
    step."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise SimError(f"{tool} not found on PATH")
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    (run_dir / "model.v").write_text(model if model is not None else module_text(cell))
    (run_dir / "tb.v").write_text(testbench(cell))
    comp = subprocess.run(["iverilog", "-g2012", "-o", "tb.vvp", "model.v", "tb.v"],
                          cwd=run_dir, capture_output=True, text=True, timeout=300)
    if comp.returncode != 0 or not (run_dir / "tb.vvp").is_file():
        raise SimError(f"iverilog failed: {comp.stderr.strip()[-400:]}")
    sim = subprocess.run(["vvp", "-n", "tb.vvp"], cwd=run_dir, capture_output=True,
                         text=True, timeout=300)
    (run_dir / "vvp.out").write_text(sim.stdout + "\n--- stderr ---\n" + sim.stderr)
    if sim.returncode != 0:
        raise SimError(f"vvp exit {sim.returncode}: {sim.stderr.strip()[-400:]}")
    _, _, sample = _pins(cell)
    n = len(steps(cell))
    n_pu = len(powerup(cell))
    got: dict[tuple[str, int, str], str] = {}
    ended = False
    for line in sim.stdout.splitlines():
        mm = re.fullmatch(r"([SP]) (\d+) (\S+) ([01xzXZ])", line.strip())
        if mm:
            got[(mm.group(1), int(mm.group(2)), mm.group(3))] = mm.group(4).lower()
        elif line.strip() == "END":
            ended = True
    missing = [("P", j, p) for j in range(n_pu) for p in sample if ("P", j, p) not in got]
    missing += [("S", k, p) for k in range(n) for p in sample if ("S", k, p) not in got]
    if missing or not ended:
        raise SimError(f"vvp output incomplete: missing samples {missing[:5]}, end seen {ended}")
    if powerup_out is not None:
        powerup_out += [{p: got[("P", j, p)] for p in sample} for j in range(n_pu)]
    return [{p: got[("S", k, p)] for p in sample} for k in range(n)]


# ---------------------------------------------------------------- verdicts
def compare(cell: str, spice: list[dict[str, str]], vlog: list[dict[str, str]]) -> list[str]:
    """Misses: each step and pin where ngspice, the Verilog model and the
    expected value do not all agree (an undecided, x or z level is a miss)."""
    m = cell_module(cell)
    misses = []
    if len(spice) != len(m.VECTORS) or len(vlog) != len(m.VECTORS):
        return [f"sample count: ngspice {len(spice)}, Verilog {len(vlog)}, steps {len(m.VECTORS)}"]
    for k, st in enumerate(m.VECTORS):
        for p in spice[k]:
            s, v = spice[k][p], vlog[k].get(p, "missing")
            want = st.get("out", {}).get(p)
            bad = s not in "01" or v not in ("0", "1") or s != v
            if want is not None and (s != str(want) or v != str(want)):
                bad = True
            if bad:
                misses.append(f"step {k} {p}: ngspice {s}, Verilog {v}, expected "
                              f"{'-' if want is None else want}")
    return misses


def compare_powerup(cell: str, vlog: list[dict[str, str]]) -> list[str]:
    """Misses of the power-up steps: each step and SAMPLE pin where the
    Verilog model does not show the expected value (x unless the cell's
    POWERUP says otherwise)."""
    pu = powerup(cell)
    if len(vlog) != len(pu):
        return [f"power-up sample count: Verilog {len(vlog)}, power-up steps {len(pu)}"]
    return [f"power-up {j} {p}: Verilog {vlog[j].get(p, 'missing')}, expected {want}"
            for j, st in enumerate(pu) for p, want in st["out"].items()
            if vlog[j].get(p) != want]


def margins(volts: list) -> tuple:
    """The reported margins of a passing run: the lowest sample read as 1 and
    the highest read as 0, each (fraction of VDD, step, pin), or None."""
    ones = min((x for x in volts if x[0] > 0.5), default=None)
    zeros = max((x for x in volts if x[0] <= 0.5), default=None)
    return ones, zeros


def largest_current(imax: float, imin: float) -> float:
    """The DC test's judged figure: the largest supply current of the sweep,
    whichever its sign."""
    return max(abs(imax), abs(imin))


def check_vectors(cell: str, corner_name: str, netlist: Path | None = None,
                  model: str | None = None, run_root: Path | None = None) -> Verdict:
    """One logic cell at one corner: ngspice on `netlist` (default: the
    extracted netlist at the corner's RC corner) against iverilog on `model`
    (default: the cell's Verilog model) against VECTORS."""
    t0 = time.monotonic()
    root = Path(run_root) if run_root else _run_root(cell)
    v = Verdict(cell, corner_name, False, "vectors")
    try:
        if netlist is None:
            netlist = pex.extracted_netlist(cell, corner(corner_name)["rc"])
        volts: list = []
        sp = spice_samples(cell, corner_name, netlist, root / corner_name, volts)
        vpu: list = []
        vl = verilog_samples(cell, root / f"verilog_{corner_name}", model, vpu)
        misses = compare_powerup(cell, vpu) + compare(cell, sp, vl)
        v.ok = not misses
        v.notes = misses[:12] + ([f"... {len(misses) - 12} more"] if len(misses) > 12 else [])
        if v.ok:
            n = len(sp) * len(sp[0]) if sp else 0
            ones, zeros = margins(volts)
            v.notes = [f"power-up: {len(vpu)} step(s), the model's outputs as expected "
                       f"({', '.join(sorted({w for s in powerup(cell) for w in s['out'].values()}))})",
                       f"{len(sp)} steps x {len(sp[0]) if sp else 0} pins = {n} samples agree"
                       + (f"; lowest 1 {ones[0]:.3f} VDD (step {ones[1]} {ones[2]})" if ones else "")
                       + (f", highest 0 {zeros[0]:.3f} VDD (step {zeros[1]} {zeros[2]})" if zeros else "")]
        v.notes.append(f"netlist {_shown(netlist)}")
    except Exception as exc:  # a check that cannot run fails
        v.notes = [f"{type(exc).__name__}: {exc}"]
    v.seconds = time.monotonic() - t0
    return v


def dc_deck(cell: str, corner_name: str, netlist: Path) -> tuple[str, list[str]]:
    m = cell_module(cell)
    ports = [n for n, _ in m.PORTS]
    vdd = corner(corner_name)["vdd_v"]
    deck = "\n".join([
        f"* {cell}: DC test on the extracted netlist, corner {corner_name}",
        header(corner_name),
        f".include {Path(netlist).resolve()}",
        "Vsup VDD 0 {vdd}", "Vss VSS 0 0",
        f"Xdut {' '.join(ports)} {cell}",
        f".dc Vsup 0 {vdd} {vdd / 12:.4f}",
        ".meas dc imax max i(Vsup)", ".meas dc imin min i(Vsup)",
        ".end"]) + "\n"
    return deck, ["imax", "imin"]


def dc_judge(i_max_abs: float, n_dev: int, n_cdl: int) -> list[str]:
    """Misses of the DC test: supply current at or above DC_LIMIT_A, or a
    device count different from the CDL's."""
    misses = []
    if not i_max_abs < DC_LIMIT_A:   # NaN fails too
        misses.append(f"supply current {i_max_abs:.3e} A not below {DC_LIMIT_A:.0e} A")
    if n_dev != n_cdl:
        misses.append(f"extracted devices {n_dev}, CDL {n_cdl}")
    return misses


def check_dc(cell: str, corner_name: str, netlist: Path | None = None,
             run_root: Path | None = None) -> Verdict:
    t0 = time.monotonic()
    root = Path(run_root) if run_root else _run_root(cell)
    v = Verdict(cell, corner_name, False, "dc")
    try:
        if netlist is None:
            netlist = pex.extracted_netlist(cell, corner(corner_name)["rc"])
        netlist = Path(netlist)
        if not netlist.is_file():
            raise SimError(f"netlist not found: {netlist}")
        n_dev = pex.count_devices(netlist.read_text())
        n_cdl = pex.cdl_device_count(cell)
        deck, meas = dc_deck(cell, corner_name, netlist)
        vals = run(deck, root / f"dc_{corner_name}", meas, name="dc")
        i_abs = largest_current(vals["imax"], vals["imin"])
        misses = dc_judge(i_abs, n_dev, n_cdl)
        v.ok = not misses
        v.notes = misses or [f"max |I(VDD)| {i_abs:.3e} A < {DC_LIMIT_A:.0e} A; "
                             f"devices {n_dev} = CDL {n_cdl}"]
        v.notes.append(f"netlist {_shown(netlist)}")
    except Exception as exc:
        v.notes = [f"{type(exc).__name__}: {exc}"]
    v.seconds = time.monotonic() - t0
    return v


def check(cell: str, corner_name: str, **kw) -> Verdict:
    """The functional check of section 4.3 that fits the cell."""
    if cell_module(cell).VECTORS:
        return check_vectors(cell, corner_name, **kw)
    return check_dc(cell, corner_name, **kw)


def report_path() -> Path:
    return BUILD / "reports" / "func.txt"


def report_sources() -> list[Path]:
    """What the report is made from: this step's modules, the cells' sources,
    the specification's values and the extracted netlist of every cell at
    the RC corner of each simulated corner."""
    nets = [pex.pex_path(c, corner(k)["rc"]) for c in CELLS for k in CORNERS]
    return (fresh.module_sources("iltri.func") + fresh.cell_sources(CELLS)
            + fresh.spec_sources() + nets)


def main(argv: list[str]) -> int:
    cells = argv or CELLS
    verdicts = [check(c, k) for c in cells for k in CORNERS]
    text = ("Functional check after extraction (Iltri specification, section 4.3)\n"
            f"step {STEP_NS} ns, edges {EDGE_NS * 1000:.0f} ps through an inverter, "
            f"load {LOAD_F * 1e15:.0f} fF, 1 > {HI_FRAC} VDD, 0 < {LO_FRAC} VDD; "
            f"DC limit {DC_LIMIT_A:.0e} A\n"
            + "\n".join(v.line() for v in verdicts) + "\n")
    report_path().parent.mkdir(parents=True, exist_ok=True)
    report_path().write_text(text)
    print(text, end="")
    return 0 if all(v.ok for v in verdicts) else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
