"""What every DR-SLG gate of the library shares: its pins, its Verilog model,
its functional vectors and its timing arcs, made from the gate's inputs and
its Boolean function (Iltri specification, sections 1.1, 3.4, 3.5 and 4.3;
"Design of High Throughput Digital Circuits Using Novel Asynchronous Pipeline
Methods", sections 3.2.1.1 and 3.2.1.2).

A DR-SLG gate has dual-rail inputs <I>T/<I>F (spacer (0,0), a valid code
(1,0) or (0,1)), precharge PC (active low) and evaluate EV (active high):
precharge (PC,EV)=(0,0) pulls both dynamic nodes XT and XF high; isolate (1,0)
holds them; evaluate (1,1) lets exactly one pull-down path conduct once every
input holds a valid code, and that path discharges XT when the function is 1
and XF when it is 0. Nodes only fall in evaluate: data that arrives while the
gate is already in evaluate (the normal case in a PD-Hybrid pipeline)
discharges its node when the last input arrives, and inputs that go back to
spacer in evaluate or in isolate leave the nodes as they are. QT = not XT,
QF = not XF.

A cell file calls these with its inputs (for example ["A", "B"]) and its
function (a Python function of a dict {input: 0/1}); its circuit (the Hdl21
module) and its layout stay in the cell's own two source files.
"""
from __future__ import annotations

from itertools import product
from typing import Callable

Fn = Callable[[dict], int]


def gates(cells: list[str] | None = None) -> list[str]:
    """The DR-SLG gates among `cells` (default: every built cell): the cells
    whose module gives FUNCTION_OF, the function these helpers are made from."""
    from .cells import CELLS, cell_module
    return [c for c in (CELLS if cells is None else cells)
            if hasattr(cell_module(c), "FUNCTION_OF")]


def rails(inputs: list[str]) -> list[str]:
    return [f"{i}{r}" for i in inputs for r in "TF"]


def ports(inputs: list[str]) -> list[tuple[str, str]]:
    """The .SUBCKT and Verilog port order: the input rails, PC, EV, QT, QF,
    XT, XF, VDD, VSS."""
    return ([(p, "input") for p in rails(inputs)] + [("PC", "input"), ("EV", "input")]
            + [(p, "output") for p in ("QT", "QF", "XT", "XF")]
            + [("VDD", "power"), ("VSS", "ground")])


def codes(inputs: list[str]) -> list[dict]:
    """Every valid input code, {input: 0/1}, in binary order (first input most
    significant)."""
    return [dict(zip(inputs, bits)) for bits in product((0, 1), repeat=len(inputs))]


def levels(code: dict) -> dict:
    """The rail levels of a code; an input missing from `code` is at spacer."""
    return {f"{i}{r}": (v if r == "T" else 1 - v) for i, v in code.items() for r in "TF"}


def spacer(inputs: list[str]) -> dict:
    return {p: 0 for p in rails(inputs)}


def _product(code: dict) -> str:
    return " & ".join(f"{i}{'T' if v else 'F'}" for i, v in code.items())


def verilog(inputs: list[str], fn: Fn) -> str:
    """The body of the gate's Verilog model. Everything that decides a step is
    computed inside the always block from the pins themselves (a value
    assigned continuously from the inputs would still be the old one when the
    block runs: data that arrives in evaluate would be seen one event late)."""
    cs = codes(inputs)
    t_terms = [_product(c) for c in cs if fn(c)]
    f_terms = [_product(c) for c in cs if not fn(c)]
    sens = " or ".join(rails(inputs) + ["PC", "EV"])
    bad = " || ".join(f"({i}T === 1'b1 && {i}F === 1'b1)" for i in inputs)
    return f"""
  reg xt, xf;
  reg bad, path_t, path_f;
  initial begin xt = 1'bx; xf = 1'bx; end
  always @({sens}) begin
    // decided here from the pins, not from continuously assigned wires
    bad = {bad};
    path_t = {' | '.join(f'({t})' for t in t_terms)};
    path_f = {' | '.join(f'({t})' for t in f_terms)};
    if (PC === 1'b0 && EV === 1'b0) begin          // precharge
      xt = 1'b1; xf = 1'b1;
    end else if (PC === 1'b1 && EV === 1'b0) begin // isolate: hold
      xt = xt; xf = xf;
    end else if (PC === 1'b1 && EV === 1'b1) begin // evaluate: nodes only fall
      if (bad) begin
        xt = 1'bx; xf = 1'bx;
      end else begin
        if (path_t === 1'b1) xt = 1'b0; else if (path_t !== 1'b0 && xt !== 1'b0) xt = 1'bx;
        if (path_f === 1'b1) xf = 1'b0; else if (path_f !== 1'b0 && xf !== 1'b0) xf = 1'bx;
      end
    end else begin                                  // (0,1) or unknown controls
      xt = 1'bx; xf = 1'bx;
    end
  end
  assign XT = xt;
  assign XF = xf;
  assign QT = ~xt;
  assign QF = ~xf;
"""


def _step(inputs, pc, ev, lv, xt, xf):
    ins = dict(spacer(inputs), **lv)
    return {"in": dict(PC=pc, EV=ev, **ins), "out": dict(XT=xt, XF=xf, QT=1 - xt, QF=1 - xf)}


def vectors(inputs: list[str], fn: Fn) -> list[dict]:
    """The functional vectors (Iltri specification, section 4.3), for every
    valid code: inputs that arrive in isolate, then evaluate; isolate while the
    inputs change to the next code and then to spacer (the nodes hold);
    precharge; then the same code arriving while the gate is already in
    evaluate, one input at a time (the order rotated from code to code, so
    that each input is sometimes the last to arrive), the nodes staying high
    until the last input arrives; the inputs back to spacer in evaluate and in
    isolate (the nodes hold); precharge again."""
    cs = codes(inputs)
    seq = [_step(inputs, 0, 0, {}, 1, 1)]                          # precharge
    for k, c in enumerate(cs):
        xt, xf = (0, 1) if fn(c) else (1, 0)
        nxt = cs[(k + 1) % len(cs)]
        seq += [
            _step(inputs, 1, 0, levels(c), 1, 1),       # isolate, inputs arrive
            _step(inputs, 1, 1, levels(c), xt, xf),     # evaluate
            _step(inputs, 1, 0, levels(nxt), xt, xf),   # isolate, inputs change: hold
            _step(inputs, 1, 0, {}, xt, xf),            # isolate, inputs to spacer: hold
            _step(inputs, 0, 0, {}, 1, 1),              # precharge
            _step(inputs, 1, 1, {}, 1, 1),              # evaluate with spacer: precharged
        ]
        order = inputs[k % len(inputs):] + inputs[:k % len(inputs)]
        for n in range(1, len(order) + 1):              # data arrives in evaluate
            got = {i: c[i] for i in order[:n]}
            done = n == len(order)
            seq.append(_step(inputs, 1, 1, levels(got), xt if done else 1, xf if done else 1))
        seq += [
            _step(inputs, 1, 1, {}, xt, xf),            # evaluate, inputs to spacer: hold
            _step(inputs, 1, 0, {}, xt, xf),            # isolate: hold
            _step(inputs, 0, 0, {}, 1, 1),              # precharge again
        ]
    return seq


SAMPLE = ["QT", "QF", "XT", "XF"]


def powerup() -> list[dict]:
    """Power-up, run by the functional check before the vectors (in the
    Verilog model before any precharge): first every input unset, then
    isolate (PC,EV)=(1,0) with the data inputs still unset. Nothing has set
    the dynamic nodes yet, so the model must show x on every sampled pin in
    both steps (a model that starts from a known state fails). In ngspice
    these steps run but are not judged."""
    x = {p: "x" for p in SAMPLE}
    return [{"in": {}, "out": dict(x)}, {"in": dict(PC=1, EV=0), "out": dict(x)}]


def _st(inputs, pc, ev, lv):
    return dict(PC=pc, EV=ev, **dict(spacer(inputs), **lv))


def arcs(inputs: list[str], fn: Fn) -> list[dict]:
    """Timing arcs for the characteriser (Iltri specification, section 3.5):
    each sets the listed input states in turn (every input named), then moves
    `pin` in the direction `edge`; each output listed switches in the
    direction given (the dynamic node first, then its output). Per valid
    code: EV rise evaluates it (PC=1, nodes precharged) and PC fall
    precharges from the evaluated state with EV=0. Per data rail and valid
    code of the other inputs: that rail rises in evaluate (PC=EV=1) as the
    last input to arrive. The switching energy of an arc is tabulated once,
    with its last output."""
    out = []
    for c in codes(inputs):
        r = "T" if fn(c) else "F"
        lv = levels(c)
        out.append(dict(pin="EV", edge="rise",
                        setup=[_st(inputs, 0, 0, lv), _st(inputs, 1, 0, lv)],
                        outputs=[(f"X{r}", "fall"), (f"Q{r}", "rise")]))
        out.append(dict(pin="PC", edge="fall",
                        setup=[_st(inputs, 0, 0, lv), _st(inputs, 1, 0, lv),
                               _st(inputs, 1, 1, lv), _st(inputs, 1, 0, lv)],
                        outputs=[(f"X{r}", "rise"), (f"Q{r}", "fall")]))
    for i in inputs:
        others = [j for j in inputs if j != i]
        for v in (1, 0):
            pin = f"{i}{'T' if v else 'F'}"
            for oc in codes(others):
                c = dict(oc, **{i: v})
                r = "T" if fn(c) else "F"
                lv = levels(oc)
                out.append(dict(pin=pin, edge="rise",
                                setup=[_st(inputs, 0, 0, lv), _st(inputs, 1, 0, lv),
                                       _st(inputs, 1, 1, lv)],
                                outputs=[(f"X{r}", "fall"), (f"Q{r}", "rise")]))
    return out


# The dynamic nodes that a PD-Hybrid completion detector reads, and the load
# that each carries (Iltri specification, section 3.5): the characteriser
# loads both with it in every table of the outputs QT/QF, tabulates XT/XF up
# to it, and writes it as their max_capacitance. The load is the library's
# own completion detector and its wire: XT carries DETECTOR_LOAD_FACTOR times
# the input capacitance of pin XT of iltri_cd_x1 and XF that of its pin XF,
# from iltri_cd_x1's own Liberty of the same corner
# (iltri.liberty.detector_load). A cell file may name its own
# DETECTOR_PINS; a DR-SLG gate without them has these.
DETECTOR_PINS = ("XT", "XF")
DETECTOR_CELL = "iltri_cd_x1"
DETECTOR_INPUT = {"XT": "XT", "XF": "XF"}   # dynamic node -> the detector's input pin on it
# The stated load is the detector's input and its wire: five times the
# detector's input capacitance, the margin of the loading check of "Design of
# High Throughput Digital Circuits Using Novel Asynchronous Pipeline Methods",
# section 4.2 (a capacitive load five times the detector's). With the
# detector's input alone (factor 1) every routed dynamic node of the block
# exceeded its max_capacitance (`python3 -m iltri.block` on 2026-12-18:
# slg_and2_x1_0/XF 8.6 fF at slow against the detector's 2.0 fF).
DETECTOR_LOAD_FACTOR = 5
