"""The pipeline check of the control cells (Iltri specification, section 4.3,
`pipeline_check`): a 1-bit PD-Hybrid pipeline of extracted cells, fed by a
source and drained by a sink, at each corner and with each sink; every token
must arrive at every stage, in order, none lost, doubled or stale. The cycle
time and the latency of each run are reported, beside the cycle time that
equations 3.2 and 3.8 of "Design of High Throughput Digital Circuits Using
Novel Asynchronous Pipeline Methods" give from the cells' own Liberty delays.

The pipeline (section 3.2.4 of that thesis): each stage is a DR-SLG gate used
as a buffer (iltri_slg_and2_x1 with its B input held at 1: BT at VDD, BF at
VSS), its completion detector (iltri_cd_x1 on XT and XF), its stage
controller (iltri_stagectl_x1: S from its own detector, T from the next
stage's) and the library buffers on PC and EV (iltri_buf_x2). Stage k's QT/QF
drive stage k+1's AT/AF. Every cell is its extracted netlist at the corner's
RC corner (`ngspice.cell_netlist`, no fallback).

The environment, in ngspice's XSPICE event-driven models:
- the source presents token k on stage 1's AT/AF while stage 1's detector
  output (its acknowledge) is low, goes to spacer while it is high, and moves
  on to token k+1 at each rising acknowledge (a `d_state` machine clocked by
  the acknowledge; after the last token it stays at spacer). Its rails are
  ideal ramps of SOURCE_EDGE_PS.
- the sink acknowledges the last stage: its T is the OR of the last stage's
  QT and QF (valid data high, spacer low) delayed by the sink's `*_ack_ns`
  (the fast sink at once, the slow one through an ideal delay line: each
  rising and falling edge of the acknowledge follows the data by that time).
- loads that stand for the missing neighbours: stage 1's detector output
  carries one controller T input more (the controller that a stage 0 would
  have), the last stage's QT/QF each one gate data input (a stage 5), from
  the cells' Liberty of the corner.
All dynamic nodes start precharged (.ic at VDD), so every controller starts
in evaluate with its guard armed (S and T low).

A PD-Hybrid stage relies on its predecessor taking its data back to spacer
before the stage has precharged and gone back to evaluate (section 3.2.4 of
the thesis: the predecessor precharges on the same acknowledge); the source
does so at once. A source that held its data past that point would have the
stage evaluate the same token twice (a run of the project's with the source
answering the acknowledge 5 ns late in both directions doubled every
token); the environment of a pipeline built from these cells must meet it.

The judgement (`judge`): a rail is high above HIGH_FRAC x VDD and low below
LOW_FRAC x VDD; a token at a stage is a rail rising from low to high while
the other rail is low; a rail that leaves low and comes back without reaching
high is a glitch, and both rails off low at once is an invalid code; each is a
failure. Every stage (and the source) must show exactly the token pattern.
The run length is set by the token count: (tokens + stages) x (2 x the
sink's acknowledge time + PER_TOKEN_NS).

Figures of a run: the cycle time is the median interval between successive
tokens at the last stage's outputs (50 % of VDD) from token `stages` on (the
pipeline full); the latency is the time from token 0 at the source's rail to
token 0 at the last stage's output, through the empty pipeline.
"""
from __future__ import annotations

import json
import statistics
import sys
import time
from pathlib import Path

from .cells import cell_module
from .ngspice import SimError, cell_netlist, corner, header, run
from .spec import build_dir, spec

GATE = "iltri_slg_and2_x1"
DETECTOR = "iltri_cd_x1"
CONTROLLER = "iltri_stagectl_x1"
BUFFER = "iltri_buf_x2"
CELLS_USED = (GATE, DETECTOR, CONTROLLER, BUFFER)

HIGH_FRAC, LOW_FRAC = 0.8, 0.2
PER_TOKEN_NS = 3.0          # per token, beyond the sink's two acknowledge times
SOURCE_EDGE_PS = 30.0
START_NS = 0.2             # the source presents its first token then
TSTEP_NS, TMAX_NS = 0.001, 0.005


def params() -> dict:
    """The specification's `pipeline_check` values, refused when one is
    missing or of another style than this check builds."""
    p = spec().get("pipeline_check")
    if not p:
        raise SimError("no pipeline_check in the specification")
    need = ("style", "width_bits", "stages", "tokens", "sinks", "corners")
    miss = [k for k in need if k not in p]
    if miss:
        raise SimError(f"pipeline_check: missing {miss}")
    if p["style"] != "pd_hybrid" or int(p["width_bits"]) != 1:
        raise SimError(f"pipeline_check: this check builds a 1-bit pd_hybrid pipeline, "
                       f"not {p['width_bits']}-bit {p['style']}")
    return p


def sinks() -> dict[str, float]:
    """{"fast": ns, "slow": ns} from the specification's sinks."""
    s = params()["sinks"]
    out = {"fast": float(s["fast_ack_ns"]), "slow": float(s["slow_ack_ns"])}
    if any(v < 0 for v in out.values()):
        raise SimError(f"pipeline_check: a negative acknowledge time {out}")
    return out


def pattern(n: int) -> list[int]:
    """The token pattern (the specification: alternating 0 and 1 with two
    repeats): alternating from 0, the token after index n//4 - 1 and the one
    after n//2 - 1 repeating their predecessor."""
    if n < 8:
        raise SimError(f"pipeline_check: {n} tokens, too few for a pattern with two repeats")
    rep = {n // 4 - 1, n // 2 - 1}
    seq, v = [], 0
    for k in range(n):
        seq.append(v)
        if k not in rep:
            v ^= 1
    return seq


def run_length_ns(tokens: int, stages: int, ack_ns: float) -> float:
    return (tokens + stages) * (2.0 * ack_ns + PER_TOKEN_NS)


# --- The deck -----------------------------------------------------------------

def _inst(name: str, cell: str, conn: dict) -> str:
    ports = [p for p, _ in cell_module(cell).PORTS]
    miss = [p for p in ports if p not in conn]
    if miss:
        raise SimError(f"{cell}: no connection for {miss}")
    return f"{name} " + " ".join(conn[p] for p in ports) + f" {cell}"


def source_table(pat: list[int]) -> str:
    """The source's d_state table: state k drives (bit, valid); each rising
    acknowledge moves to state k+1; state len(pat) is spacer for ever."""
    lines = ["* token source: state k presents token k, then k+1 at each acknowledge"]
    for k, b in enumerate(pat):
        lines.append(f"{k} {'1s' if b else '0s'} 1s 1 -> {k + 1}")
    lines.append(f"{len(pat)} 0s 0s 1 -> {len(pat)}")
    return "\n".join(lines) + "\n"


def source_table_waiting(pat: list[int]) -> str:
    """The d_state table of a source that waits: inputs (ack, late), where
    late is the acknowledge delayed by the wait; clocked by a free-running
    clock. Token k (state 4k) until ack rises; spacer while ack is high
    (4k+1), then until late rises (4k+2) and falls again (4k+3): the next
    token comes the wait after the acknowledge fell."""
    n = len(pat)
    lines = ["* token source that waits: token, spacer until ack falls and late rises and falls"]
    combos = [(a, b) for a in (0, 1) for b in (0, 1)]
    for k, b in enumerate(pat):
        bit = "1s" if b else "0s"
        for st, vld, nxt in ((4 * k, "1s", lambda a, l: 4 * k + 1 if a else 4 * k),
                             (4 * k + 1, "0s", lambda a, l: 4 * k + 1 if a else 4 * k + 2),
                             (4 * k + 2, "0s", lambda a, l: 4 * k + 3 if l else 4 * k + 2),
                             (4 * k + 3, "0s", lambda a, l: 4 * k + 4 if not l else 4 * k + 3)):
            for a, l in combos:
                lines.append(f"{st} {bit} {vld} {a} {l} -> {nxt(a, l)}")
    for a, l in combos:
        lines.append(f"{4 * n} 0s 0s {a} {l} -> {4 * n}")
    return "\n".join(lines) + "\n"


SOURCE_CLOCK_PS = 20.0      # the waiting source's sampling clock


def signals(stages: int) -> list[str]:
    sig = ["q0t", "q0f"]
    for s in range(1, stages + 1):
        sig += [f"q{s}t", f"q{s}f", f"x{s}t", f"x{s}f", f"s{s}", f"pc{s}", f"ev{s}"]
    return sig + [f"s{stages + 1}"]


def deck(corner_name: str, ack_ns: float, nets: dict[str, str], caps: dict[str, float],
         stages: int, tokens: int, source_ns: float = 0.0) -> str:
    """The whole deck: the cells' subcircuits (`nets`, cell -> text), the
    pipeline, source, sink, initial state and the transient writing
    `wave.txt`. With `source_ns` the source (`source_table_waiting`, sampled
    by a SOURCE_CLOCK_PS clock) still goes to spacer at once when stage 1
    acknowledges, but presents its next token only `source_ns` after the
    acknowledge falls (the acknowledge through an ideal delay line), so that
    stage 1 waits in evaluate for its data."""
    vdd = float(corner(corner_name)["vdd_v"])
    L = [f"* pipeline_check: {stages} stages, {tokens} tokens, {corner_name}, sink {ack_ns} ns",
         header(corner_name)]
    L += [nets[c] for c in CELLS_USED]
    L += ["Vvdd vdd 0 {vdd}", "Vvss vss 0 0"]
    for s in range(1, stages + 1):
        a = f"q{s - 1}"
        L.append(_inst(f"Xg{s}", GATE, dict(AT=f"{a}t", AF=f"{a}f", BT="vdd", BF="vss",
                                             PC=f"pcb{s}", EV=f"evb{s}", QT=f"q{s}t", QF=f"q{s}f",
                                             XT=f"x{s}t", XF=f"x{s}f", VDD="vdd", VSS="vss")))
        L.append(_inst(f"Xd{s}", DETECTOR, dict(XT=f"x{s}t", XF=f"x{s}f", S=f"s{s}",
                                                 VDD="vdd", VSS="vss")))
        L.append(_inst(f"Xc{s}", CONTROLLER, dict(S=f"s{s}", T=f"s{s + 1}", PC=f"pc{s}",
                                                   EV=f"ev{s}", VDD="vdd", VSS="vss")))
        L.append(_inst(f"Xbp{s}", BUFFER, dict(A=f"pc{s}", X=f"pcb{s}", VDD="vdd", VSS="vss")))
        L.append(_inst(f"Xbe{s}", BUFFER, dict(A=f"ev{s}", X=f"evb{s}", VDD="vdd", VSS="vss")))
    # the missing neighbours' loads
    L += [f"Cs1_stage0 s1 0 {caps['controller_T']:.6g}p",
          f"Cq_t_stage5 q{stages}t 0 {caps['gate_AT']:.6g}p",
          f"Cq_f_stage5 q{stages}f 0 {caps['gate_AF']:.6g}p"]
    thr = vdd / 2
    L += [f".model adcb adc_bridge(in_low={thr:.6g} in_high={thr:.6g} rise_delay=1e-12 fall_delay=1e-12)",
          f".model dacb dac_bridge(out_low=0 out_high={vdd:.6g} t_rise={SOURCE_EDGE_PS}p "
          f"t_fall={SOURCE_EDGE_PS}p)",
          ".model inv1 d_inverter(rise_delay=1e-12 fall_delay=1e-12)",
          ".model and1 d_and(rise_delay=1e-12 fall_delay=1e-12)",
          ".model or1 d_or(rise_delay=1e-12 fall_delay=1e-12)",
          ".model pu1 d_pullup(load=1e-15)", ".model pd1 d_pulldown(load=1e-15)",
          '.model src d_state(clk_delay=1e-11 reset_delay=1e-11 state_file="source.tab" reset_state=0)',
          # source: acknowledge = stage 1's detector output
          "Aack [s1] [ackd] adcb", "Aone one pu1", "Arst rst pd1",
          ("Asrc [one] ackd rst [bit vld] src" if not source_ns else "Vsclk sclk_c 0 0"),
          *([] if not source_ns else [
              "Asclk sclk_c sclk osc1",
              f".model osc1 d_osc(cntl_array=[-1 1] freq_array=[{1e12 / SOURCE_CLOCK_PS:g} "
              f"{1e12 / SOURCE_CLOCK_PS:g}] duty_cycle=0.5 init_phase=0 rise_delay=1e-13 fall_delay=1e-13)",
              "Asrc [ackd lated] sclk rst [bit vld] src"]),
          "Aackn ackd ackn inv1", "Abitn bit bitn inv1",
          f"Vgo go_a 0 PWL(0 0 {START_NS}n 0 {START_NS + 0.01:.6g}n {vdd:.6g})", "Ago [go_a] [go] adcb",
          "Adt [bit vld ackn go] dt and1", "Adf [bitn vld ackn go] df and1",
          "Adac [dt df] [q0t q0f] dacb",
          # sink: acknowledge = valid data at the last stage, after ack_ns
          f"Asnk [q{stages}t q{stages}f] [vt vf] adcb", "Asnkv [vt vf] snkv or1"]
    if source_ns:
        L += ["Esrc_in src_in 0 s1 0 0.5", "Rsrc_s src_in src_a 50",
              f"Tsrc src_a 0 src_b 0 Z0=50 TD={source_ns:.6g}n", "Rsrc_t src_b 0 50",
              "Esrc_out ack_late 0 src_b 0 4", "Alate [ack_late] [lated] adcb"]
    last = f"s{stages + 1}"
    if ack_ns == 0:
        L.append(f"Adac2 [snkv] [{last}] dacb")
    else:
        L += ["Adac2 [snkv] [vlda] dacb", "Rsnk_s vlda sin 50", f"Tsnk sin 0 sout 0 Z0=50 TD={ack_ns:.6g}n",
              "Rsnk_t sout 0 50", f"Esnk {last} 0 sout 0 2"]
    L.append(".ic " + " ".join(f"v(x{s}t)={vdd:.6g} v(x{s}f)={vdd:.6g}" for s in range(1, stages + 1)))
    stop = run_length_ns(tokens, stages, ack_ns + source_ns)
    L += [".option method=gear", ".control", "set wr_singlescale", "set wr_vecnames",
          f"tran {TSTEP_NS}n {stop:.6g}n 0 {TMAX_NS}n",
          "wrdata wave.txt " + " ".join(f"v({n})" for n in signals(stages)),
          ".endc", ".end"]
    return "\n".join(L) + "\n"


# --- Reading and judging the waveforms ------------------------------------------

def read_waves(path: Path, names: list[str]) -> tuple[list[float], dict[str, list[float]]]:
    """wave.txt (one time column, then one column per signal, a header line of
    names): times and {name: values}. A missing file, a short or garbled line,
    or a header that does not name the signals is refused."""
    path = Path(path)
    if not path.is_file():
        raise SimError(f"no waveforms: {path}")
    lines = path.read_text().splitlines()
    if not lines:
        raise SimError(f"{path}: empty")
    head = lines[0].split()
    want = ["time"] + [f"v({n})" for n in names]
    if [h.lower() for h in head] != want:
        raise SimError(f"{path}: header {head[:4]}... does not name the signals {want[:4]}...")
    t, cols = [], [[] for _ in names]
    for k, line in enumerate(lines[1:], 2):
        f = line.split()
        if len(f) != len(want):
            raise SimError(f"{path} line {k}: {len(f)} fields, {len(want)} expected")
        try:
            vals = [float(x) for x in f]
        except ValueError:
            raise SimError(f"{path} line {k}: not a number") from None
        t.append(vals[0])
        for c, v in zip(cols, vals[1:]):
            c.append(v)
    if len(t) < 2:
        raise SimError(f"{path}: fewer than two time points")
    return t, dict(zip(names, cols))


def _cross(t, v, k, level) -> float:
    """Time where v crosses `level` between points k-1 and k (linear)."""
    v0, v1 = v[k - 1], v[k]
    if v1 == v0:
        return t[k]
    return t[k - 1] + (level - v0) * (t[k] - t[k - 1]) / (v1 - v0)


def decode(t: list[float], vt: list[float], vf: list[float], vdd: float) -> dict:
    """The tokens on one dual-rail pair: {"tokens": [value...], "times": [s at
    50 % of the rising rail], "errors": [text]}."""
    hi, lo, mid = HIGH_FRAC * vdd, LOW_FRAC * vdd, 0.5 * vdd
    tokens, times, errors = [], [], []
    state = {"t": "low" if vt[0] < lo else "?", "f": "low" if vf[0] < lo else "?"}
    if state["t"] != "low" or state["f"] != "low":
        errors.append(f"not at spacer at t=0 (QT {vt[0]:.3g} V, QF {vf[0]:.3g} V)")
    t50 = {"t": None, "f": None}
    for k in range(1, len(t)):
        for r, v, other in (("t", vt, vf), ("f", vf, vt)):
            if state[r] == "low" and v[k] >= lo:
                state[r] = "rising"
                t50[r] = None
            if state[r] == "rising":
                if t50[r] is None and v[k] >= mid:
                    t50[r] = _cross(t, v, k, mid)
                if v[k] >= hi:
                    state[r] = "high"
                    tokens.append(1 if r == "t" else 0)
                    times.append(t50[r] if t50[r] is not None else t[k])
                elif v[k] < lo:
                    errors.append(f"glitch on Q{r.upper()} at {t[k] * 1e9:.3f} ns "
                                  f"(rose above {LOW_FRAC:g} VDD, fell back without reaching {HIGH_FRAC:g} VDD)")
                    state[r] = "low"
            elif state[r] == "high" and v[k] < lo:
                state[r] = "low"
            elif state[r] == "?" and v[k] < lo:
                state[r] = "low"
        if vt[k] >= lo and vf[k] >= lo:
            errors.append(f"both rails above {LOW_FRAC:g} VDD at {t[k] * 1e9:.3f} ns")
            break
    return {"tokens": tokens, "times": times, "errors": errors}


def diagnose(got: list[int], want: list[int]) -> str:
    """'' when equal; else where and how the sequences part."""
    if got == want:
        return ""
    k = next((i for i, (a, b) in enumerate(zip(got, want)) if a != b), min(len(got), len(want)))
    if len(got) < len(want) and got == want[:len(got)]:
        return f"{len(want) - len(got)} of {len(want)} tokens lost or never arrived (stops after token {len(got)})"
    if len(got) > len(want) and got[:len(want)] == want:
        return f"{len(got) - len(want)} token(s) more than sent (doubled or stale)"
    kind = "doubled or stale" if k > 0 and got[k] == got[k - 1] and want[k] != want[k - 1] else \
        "lost" if k < len(want) - 1 and got[k] == want[k + 1] else "wrong"
    return f"token {k}: {got[k] if k < len(got) else 'none'} where {want[k]} was sent ({kind}); " \
           f"{len(got)} tokens, {len(want)} sent"


def judge(streams: dict[int, dict], want: list[int]) -> dict:
    """streams {stage: decode()} (stage 0 = the source): verdict per stage and
    overall. Every stage must carry exactly `want` without errors."""
    per = {}
    for s, d in sorted(streams.items()):
        why = diagnose(d["tokens"], want)
        errs = list(d["errors"])
        per[s] = {"ok": not why and not errs, "tokens": "".join(map(str, d["tokens"])),
                  "why": "; ".join([w for w in [why] + errs if w])}
    return {"ok": bool(per) and all(v["ok"] for v in per.values()), "stages": per}


def figures(streams: dict[int, dict], stages: int) -> dict:
    """Cycle time (median, min and max of the intervals between successive
    tokens at the last stage from token `stages` on) and latency (token 0
    from the source to the last stage), in ns."""
    last = streams[stages]["times"]
    src = streams[0]["times"]
    if len(last) < stages + 2 or not src:
        raise SimError(f"too few tokens at the last stage ({len(last)}) to time the pipeline")
    iv = [(b - a) * 1e9 for a, b in zip(last[stages:], last[stages + 1:])]
    return {"cycle_ns": statistics.median(iv), "cycle_min_ns": min(iv), "cycle_max_ns": max(iv),
            "intervals": len(iv), "latency_ns": (last[0] - src[0]) * 1e9}


# --- One run ------------------------------------------------------------------

def pin_cap(lib, cell: str, pin: str) -> float:
    """A pin's capacitance from a parsed Liberty library (pF)."""
    from . import liberty
    g = liberty.cell(lib, cell).one("pin", pin)
    if "capacitance" not in g.attrs:
        raise SimError(f"{cell} pin {pin}: no capacitance in the Liberty")
    return liberty.number(g.attrs["capacitance"])


def neighbour_caps(corner_name: str) -> dict:
    from . import char, liberty
    lib = liberty.read(char.lib_path(corner_name))
    return {"controller_T": pin_cap(lib, CONTROLLER, "T"),
            "gate_AT": pin_cap(lib, GATE, "AT"), "gate_AF": pin_cap(lib, GATE, "AF")}


def run_case(corner_name: str, sink: str, root: Path, nets: dict | None = None,
             tokens: int | None = None, source_ns: float = 0.0) -> dict:
    """One run: build the deck (with `nets` replacing some cells' extracted
    subcircuits, e.g. a damaged copy; `tokens` other than the
    specification's for a second, independent run), simulate, judge, time."""
    p = params()
    stages = int(p["stages"])
    tokens = int(p["tokens"]) if tokens is None else int(tokens)
    ack = sinks()[sink]
    subs = {c: cell_netlist(c, corner_name)[0] for c in CELLS_USED}
    subs.update(nets or {})
    folder = Path(root) / (f"{corner_name}_{sink}" if tokens == int(p["tokens"]) and not source_ns
                           else f"{corner_name}_{sink}_{tokens}_src{source_ns:g}")
    folder.mkdir(parents=True, exist_ok=True)
    want = pattern(tokens)
    (folder / "source.tab").write_text(source_table(want) if not source_ns else source_table_waiting(want))
    text = deck(corner_name, ack, subs, neighbour_caps(corner_name), stages, tokens, source_ns)
    t0 = time.monotonic()
    run(text, folder, [], name="pipeline")
    wall = time.monotonic() - t0
    names = signals(stages)
    t, v = read_waves(folder / "wave.txt", names)
    vdd = float(corner(corner_name)["vdd_v"])
    streams = {s: decode(t, v[f"q{s}t"], v[f"q{s}f"], vdd) for s in range(0, stages + 1)}
    verdict = judge(streams, want)
    out = {"corner": corner_name, "sink": sink, "ack_ns": ack, "source_ns": source_ns,
           "stages": stages, "tokens": tokens,
           "pattern": "".join(map(str, want)), "run_ns": run_length_ns(tokens, stages, ack + source_ns),
           "deck": str(folder / "pipeline.cir"), "wall_s": round(wall, 1),
           "ok": verdict["ok"], "per_stage": verdict["stages"]}
    if verdict["ok"]:
        out.update(figures(streams, stages))
    return out


# --- The cycle time from the cells' Liberty (the thesis's equations) -----------

def _holds(when: str, levels: dict) -> bool:
    """Whether a Liberty `when` (a conjunction of pins and negated pins) can
    hold under `levels` (pins not named there may take any value)."""
    for term in [t for t in when.split("&") if t]:
        neg = term.startswith("!")
        pin = term.lstrip("!")
        if pin in levels and bool(levels[pin]) == neg:
            return False
    return True


def lib_arc(lib, cell: str, pin: str, related: str, out_edge: str, slew: float, load: float,
            levels: dict | None = None, when: str | None = None) -> tuple[float, float]:
    """(delay, output transition) in ns of one arc of the Liberty at (input
    transition `slew`, load `load`): the timing group of `pin` from `related`
    whose `when` is `when` (exactly) or, with `levels`, the one group whose
    `when` can hold under those pin levels; none or several is an error."""
    from . import liberty
    groups = liberty.timing_groups(liberty.cell(lib, cell), pin, related, when)
    if levels is not None:
        groups = [g for g in groups if _holds(g.attrs.get("when", ""), levels)]
    kind = "rise" if out_edge == "rise" else "fall"
    groups = [g for g in groups if g.find(f"cell_{kind}")]
    if len(groups) != 1:
        raise SimError(f"{cell}: {len(groups)} timing groups {related} -> {pin} {out_edge} "
                       f"(when {when!r}, levels {levels}), expected 1")
    g = groups[0]
    d = liberty.table(g.one(f"cell_{kind}")).lookup(slew, load)
    tr = liberty.table(g.one(f"{kind}_transition")).lookup(slew, load)
    return d, tr


# The levels of a stage's gate used as a buffer (B held at 1) while its
# token 1 moves (A true): the arcs of the cycle are taken under them.
BUFFER_LEVELS = {"BT": 1, "BF": 0, "AT": 1, "AF": 0}


def cycle_terms(corner_name: str, lib=None) -> list[dict]:
    """The terms of the PD-Hybrid cycle (the thesis's equation 3.7, a stage N
    and its successor N+1, all stages alike), each an arc of the cells' own
    Liberty at the load it drives in the pipeline and the transition of the
    edge that starts it (the previous term's output; the first term's, the
    last term's, after one pass round the loop): [{"term", "cell", "arc",
    "delay_ns", "transition_ns", "load_pf"}] in the order of the cycle."""
    from . import char, liberty
    lib = lib if lib is not None else liberty.read(char.lib_path(corner_name))
    cap = lambda c, p: pin_cap(lib, c, p)  # noqa: E731
    loads = {
        "q": cap(GATE, "AT"),                                   # stage N's QT: N+1's AT
        "x_t": cap(DETECTOR, "XT"),                             # XT: its detector
        "s": cap(CONTROLLER, "S") + cap(CONTROLLER, "T"),       # S: own and previous controller
        "pc": cap(BUFFER, "A"),                                 # controller PC: its buffer
        "pcb": cap(GATE, "PC"),                                 # buffered PC: the gate
    }
    lv = BUFFER_LEVELS
    # (term, cell, output pin, related pin, output edge, load, levels, when)
    spec_ = [
        ("t_ev.N", GATE, "QT", "EV", "rise", loads["q"], dict(lv, PC=1), None),
        ("t_ev*.N+1", GATE, "XT", "AT", "fall", loads["x_t"], dict(lv, PC=1, EV=1), None),
        ("t_CD.N+1 rise", DETECTOR, "S", "XT", "rise", loads["s"], {"XF": 1}, None),
        ("t_NAND3.N fall", CONTROLLER, "PC", "T", "fall", loads["pc"], None, "S&G"),
        ("t_buf.pc.N fall", BUFFER, "X", "A", "fall", loads["pcb"], None, None),
        ("t_pc*.N", GATE, "XT", "PC", "rise", loads["x_t"], dict(lv, EV=0), None),
        ("t_CD.N fall", DETECTOR, "S", "XT", "fall", loads["s"], {"XF": 1}, None),
        ("t_NAND3.N rise", CONTROLLER, "PC", "S", "rise", loads["pc"], None, "P&T"),
        ("t_buf.pc.N rise", BUFFER, "X", "A", "rise", loads["pcb"], None, None),
    ]
    slew = 0.1
    out = []
    for _ in range(2):                      # the second pass starts from the loop's own edge
        out = []
        for term, cell, pin, rel, edge, load, levels, when in spec_:
            d, tr = lib_arc(lib, cell, pin, rel, edge, slew, load, levels, when)
            out.append({"term": term, "cell": cell, "arc": f"{rel} -> {pin} {edge}",
                        "when": when or "", "delay_ns": d, "transition_ns": tr, "load_pf": load,
                        "input_transition_ns": slew})
            slew = tr
    return out


def equations(terms: list[dict]) -> dict:
    """The thesis's cycle times from the terms: equation 3.8 (PD-Hybrid, the
    whole loop, equation 3.7 with all stages alike) and equation 3.2 (its
    section 3.2.3, derived for the EA-Hybrid style: t_ev + 2 t_CD + 2 t_NAND3
    + t_buf.pc, the edges of equation 3.1)."""
    d = {t["term"]: t["delay_ns"] for t in terms}
    eq38 = sum(d.values())
    eq32 = (d["t_ev.N"] + d["t_CD.N+1 rise"] + d["t_NAND3.N fall"] + d["t_CD.N fall"]
            + d["t_NAND3.N rise"] + d["t_buf.pc.N rise"])
    return {"eq3_8_ns": eq38, "eq3_2_ns": eq32}


# --- The report ----------------------------------------------------------------

def report_path() -> Path:
    from .spec import BUILD
    return BUILD / "reports" / "pipeline.json"


def report_sources() -> list[Path]:
    from . import char, extract as pex, fresh
    nets = [pex.pex_path(c, corner(k)["rc"]) for c in CELLS_USED for k in params()["corners"]]
    libs = [char.lib_path(k) for k in params()["corners"]]
    return (fresh.module_sources("iltri.pipeline") + fresh.cell_sources(list(CELLS_USED))
            + fresh.spec_sources() + nets + libs)


def report() -> dict:
    """The report as written, refused when missing, unreadable, stale or
    short of a case."""
    from . import fresh
    fresh.require_fresh(report_path(), report_sources(), "python3 -m iltri.pipeline")
    try:
        data = json.loads(report_path().read_text())
    except (OSError, ValueError) as e:
        raise SimError(f"{report_path()}: unreadable ({e})") from None
    want = {f"{c}_{s}" for c in params()["corners"] for s in sinks()}
    have = set(data.get("runs", {}))
    if want - have:
        raise SimError(f"{report_path()}: no run of {sorted(want - have)}")
    return data


def problems(data: dict) -> list[str]:
    """What the report shows failed or missing: per run, its verdict, every
    stage's tokens against the pattern and its figures; per corner, the
    equations. Empty when the check passed."""
    out = []
    want_pat = "".join(map(str, pattern(int(params()["tokens"]))))
    for c in params()["corners"]:
        for sk in sinks():
            key = f"{c}_{sk}"
            r = data.get("runs", {}).get(key)
            if r is None:
                out.append(f"{key}: no run")
                continue
            if not r.get("ok"):
                out.append(f"{key}: failed")
            if r.get("pattern") != want_pat:
                out.append(f"{key}: pattern {r.get('pattern')} is not the specification's {want_pat}")
            stages = r.get("per_stage", {})
            if sorted(int(k) for k in stages) != list(range(int(params()["stages"]) + 1)):
                out.append(f"{key}: stages {sorted(stages)}")
            for st, v in stages.items():
                if v.get("tokens") != want_pat or v.get("why"):
                    out.append(f"{key} stage {st}: {v.get('tokens')} {v.get('why', '')}".rstrip())
            if not all(isinstance(r.get(f), (int, float)) and r[f] > 0
                       for f in ("cycle_ns", "latency_ns", "cycle_min_ns", "cycle_max_ns")):
                out.append(f"{key}: no cycle time or latency")
        e = data.get("equations", {}).get(c)
        if not e or not all(isinstance(e.get(f), (int, float)) and e[f] > 0 for f in ("eq3_2_ns", "eq3_8_ns")):
            out.append(f"{c}: no cycle time from the equations")
    return out


def text_report(data: dict) -> str:
    o = ["Pipeline check (Iltri specification, section 4.3, pipeline_check)",
         f"run: {data['command']} at commit {data.get('commit', '?')}, {data['date']}", ""]
    for key, r in sorted(data["runs"].items()):
        o.append(f"{key}: {'pass' if r['ok'] else 'FAIL'}; {r['tokens']} tokens, sink {r['ack_ns']} ns, "
                 f"run {r['run_ns']:.0f} ns ({r['wall_s']} s)")
        for s, v in sorted(r["per_stage"].items(), key=lambda kv: int(kv[0])):
            o.append(f"  stage {s}: {v['tokens']} {'ok' if v['ok'] else v['why']}")
        if r["ok"]:
            o.append(f"  cycle {r['cycle_ns']:.3f} ns (median of {r['intervals']}; "
                     f"{r['cycle_min_ns']:.3f} .. {r['cycle_max_ns']:.3f}), latency {r['latency_ns']:.3f} ns")
    for cn, e in sorted(data.get("equations", {}).items()):
        fast = data["runs"].get(f"{cn}_fast", {})
        o += ["", f"{cn}: cycle time from the cells' Liberty (the thesis's equations; each arc at its "
                  "pipeline load and the transition of the edge before it)"]
        for t in e["terms"]:
            o.append(f"  {t['term']:<16} {t['cell']:<20} {t['arc']:<16} {t['when'] or '':<5} "
                     f"{t['delay_ns'] * 1e3:7.1f} ps (load {t['load_pf'] * 1e3:.2f} fF)")
        o.append(f"  equation 3.8 (PD-Hybrid, the whole loop): {e['eq3_8_ns']:.3f} ns; "
                 f"equation 3.2 (derived for EA-Hybrid): {e['eq3_2_ns']:.3f} ns; "
                 f"measured, fast sink: {fast.get('cycle_ns', float('nan')):.3f} ns")
    o += ["", GAP_NOTE]
    return "\n".join(o) + "\n"


GAP_NOTE = (
    "Why the equations and the run differ: equation 3.2 (the thesis's section 3.2.3) is derived "
    "for the EA-Hybrid style, whose detector reads a stage's inputs; it leaves out three steps "
    "of the PD-Hybrid loop (the next stage's evaluation to its dynamic node, the stage's "
    "precharge to its dynamic node and the PC buffer's falling edge). Equation 3.8 sums all "
    "nine arcs of the loop, each from a table made with one input moving and ideal sources and "
    "loads, at the load it drives here and the transition of the edge before it. Its first "
    "term, EV to QT, comes from a table made with XT and XF at their stated load, five "
    "detector inputs (the detector and its wire), where the pipeline has one detector and no "
    "wire: that term is the slower, and equation 3.8 lies above the run.")


# The measured cycle time (fast sink) against equation 3.8 from the Liberty:
# in the project's runs of 2026-12-18 (clean clone of 2f9091e, `.ci/run`) the
# equation lay 13.5 % (typ) and 13.4 % (slow) above the run, mostly through
# its EV -> QT term (QT's tables assume five detector inputs on XT/XF, the
# pipeline has one); 15 % still finds a factor of 2 and a missing term.
CYCLE_VS_EQ38_REL = 0.15


def cycle_vs_equation(data: dict) -> list[str]:
    """Each corner whose fast-sink cycle time lies past CYCLE_VS_EQ38_REL of
    equation 3.8 (either side)."""
    bad = []
    for cn in params()["corners"]:
        run_ = data["runs"][f"{cn}_fast"]
        eq = data["equations"][cn]["eq3_8_ns"]
        if not abs(run_["cycle_ns"] - eq) <= CYCLE_VS_EQ38_REL * eq:
            bad.append(f"{cn}: cycle {run_['cycle_ns']:.4g} ns against equation 3.8's {eq:.4g} ns")
    return bad


def main(argv=None) -> int:
    import argparse
    import datetime
    import subprocess
    from concurrent.futures import ThreadPoolExecutor

    from .ngspice import set_slots
    ap = argparse.ArgumentParser(prog="python3 -m iltri.pipeline", description=__doc__.split("\n\n")[0])
    ap.add_argument("--jobs", type=int, default=2)
    a = ap.parse_args(argv)
    set_slots(a.jobs)
    root = build_dir("pipeline")
    cases = [(c, s) for c in params()["corners"] for s in sinks()]
    try:
        with ThreadPoolExecutor(max_workers=max(1, a.jobs)) as ex:
            res = list(ex.map(lambda cs: run_case(cs[0], cs[1], root), cases))
    except SimError as e:
        print(f"pipeline: {e}", file=sys.stderr)
        return 1
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True,
                                text=True).stdout.strip() or "?"
    except OSError:
        commit = "?"
    data = {"command": "python3 -m iltri.pipeline", "commit": commit,
            "date": datetime.date.today().isoformat(),
            "runs": {f"{r['corner']}_{r['sink']}": r for r in res}, "equations": {}}
    try:
        for cn in params()["corners"]:
            terms = cycle_terms(cn)
            data["equations"][cn] = {"terms": terms, **equations(terms)}
    except SimError as e:
        print(f"pipeline: the equations: {e}", file=sys.stderr)
        return 1
    report_path().parent.mkdir(parents=True, exist_ok=True)
    report_path().write_text(json.dumps(data, indent=1) + "\n")
    txt = text_report(data)
    report_path().with_suffix(".txt").write_text(txt)
    print(txt, end="")
    bad = problems(data)
    if bad:
        print("pipeline: " + "; ".join(bad), file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
