"""iltri_stagectl_x1: PD-Hybrid stage controller with separate PC and EV.

Iltri specification, section 1.1; after "Design of High Throughput Digital
Circuits Using Novel Asynchronous Pipeline Methods", section 3.2.2.2 (Table
3.2) and section 3.2.4. Inputs: S, the stage's own completion detector
(iltri_cd_x1: 1 = evaluation done, 0 = precharge done), and T, the next
stage's detector (its acknowledge). Outputs PC (precharge, active low) and EV
(evaluate, active high), each taken to the stage's gates through a library
buffer. States: evaluate (PC,EV) = (1,1), isolate (1,0), precharge (0,0).

EV = not S. PC = not P, where P, the precharge state, is held in an
asymmetric C-element: it is set when S, T and the guard G are high, cleared
when S is low, and held otherwise. So a precharge, once begun, lasts until the
stage's own detector reports precharge done, even when the next stage
releases T earlier.

G is the stale-acknowledge guard T' of Table 3.2, held in a second asymmetric
C-element: it is cleared while P is high (the acknowledge has been used) and
set when P is low and T is low (the next stage has released it); it holds
otherwise. An acknowledge still high from the previous token when the stage
has evaluated its next one finds G low and leaves the stage in isolate; an
acknowledge that rises before the stage's own S (a sink that acknowledges
at once, reading the stage's outputs) finds G high and starts the precharge
when S rises.

Why not the thesis's form: the guard as a symmetric C-element of S and not-T
is cleared when T is high while S is low. A sink that reads the stage's
outputs and acknowledges at once raises T before the stage's own detector
raises S; the guard is then cleared, S rises with T already high, and the
stage waits in isolate for a T that never falls: a deadlock. A schematic-level
pipeline run of the project (4 stages of the extracted SLG AND2 and buffers,
fast sink, typ corner, 2026-12-17) deadlocked after the first token with that
form and passed all 16 tokens with this one. Table 3.2's rows hold except row
6 when the stage is already precharging: (S,T) = (1,0) then keeps the
precharge until S falls, where the table's NAND3 would end it at once.

Circuit (one device per line in `schematic()`): an inverter S -> EV; the
complex gate PC = not(S and ((T and G) or P)); an inverter PC -> P; the
complex gate G = not(P or (T and GB)); an inverter G -> GB. 20 transistors.

This file is one of the cell's two sources (the other is the stick diagram):
ports, description and behaviour here are data read by the views and checks;
the Hdl21 module is built by `schematic()` in the Hdl21 environment only.
"""

NAME = "iltri_stagectl_x1"
KIND = "logic"
DESCRIPTION = ("PD-Hybrid stage controller: EV = !S; PC = !P, the precharge "
               "state P set by S, T and the stale-acknowledge guard G, cleared "
               "by S low (Table 3.2 with held precharge)")

PORTS = [("S", "input"), ("T", "input"), ("PC", "output"), ("EV", "output"),
         ("VDD", "power"), ("VSS", "ground")]

# Liberty: EV is combinational; PC is the state function of the internal node
# P of the state table (inputs S T, internal nodes P G; next state after ':').
FUNCTION = {"EV": "!S"}
STATE_FUNCTION = {"PC": "!P"}
INTERNAL_NODES = ["P", "G"]
STATETABLE = {
    "inputs": ["S", "T"],
    "nodes": ["P", "G"],
    # S T : P G : P' G', each row's next state the settled one (`next_state`:
    # P' = !S ? L : (T&G ? H : P) and G' = P ? L : (!T ? H : G), repeated)
    "table": [
        "L L : L - : L H",
        "L L : H - : L H",
        "L H : L - : L N",
        "L H : H - : L L",
        "H L : L - : N H",
        "H L : H - : N L",
        "H H : L H : H L",
        "H H : L L : N N",
        "H H : H - : N L",
    ],
}


def next_state(s: int, t: int, p: int, g: int) -> tuple[int, int]:
    """The held state after the inputs settle (the state table, iterated)."""
    for _ in range(4):           # both nodes from the present state at once
        p2 = 0 if not s else (1 if (t and g) else p)
        g2 = 0 if p else (1 if not t else g)
        if (p2, g2) == (p, g):
            break
        p, g = p2, g2
    return p, g


VERILOG = """
  reg P, G;
  initial begin P = 1'bx; G = 1'bx; end
  always @(S or T) begin
    // the precharge state: cleared while S is low, set by S, T and the guard
    if (S === 1'b0) P = 1'b0;
    else if (S === 1'b1 && T === 1'b1 && G === 1'b1) P = 1'b1;
    else if (S === 1'b1 && (T === 1'b0 || G === 1'b0)) P = P;
    else P = 1'bx;
    // the guard: cleared while P is high, set when P and T are low
    if (P === 1'b1) G = 1'b0;
    else if (P === 1'b0 && T === 1'b0) G = 1'b1;
    else if (P === 1'b0 && T === 1'b1) G = G;
    else G = 1'bx;
  end
  assign PC = ~P;
  assign EV = ~S;
"""


def _st(s, t, pc, ev):
    return {"in": {"S": s, "T": t}, "out": {"PC": pc, "EV": ev}}


# The functional vectors (Iltri specification, section 4.3): every row of
# Table 3.2, in the orders a pipeline stage meets them.
VECTORS = [
    _st(0, 0, 1, 1),   # evaluate, waiting for data (reset state: S low)
    _st(1, 0, 1, 0),   # evaluated: isolate, the guard armed
    _st(1, 1, 0, 0),   # next stage evaluated: precharge
    _st(1, 0, 0, 0),   # next stage released T before this one finished: precharge held
    _st(0, 0, 1, 1),   # precharge done: evaluate, guard armed (T low)
    _st(0, 1, 1, 1),   # a fast sink's acknowledge before this stage's S
    _st(1, 1, 0, 0),   # S rises with T high and the guard armed: precharge
    _st(0, 1, 1, 1),   # precharge done, T still high (stale): evaluate, guard cleared
    _st(1, 1, 1, 0),   # next token evaluated, stale T: isolate (Table 3.2 row 5)
    _st(1, 0, 1, 0),   # T released: guard armed, isolate (row 6)
    _st(1, 1, 0, 0),   # fresh acknowledge: precharge (row 3)
    _st(0, 1, 1, 1),   # precharge done, stale T (row 4)
    _st(0, 0, 1, 1),   # T released while S is low: guard armed (row 1)
    _st(1, 0, 1, 0),   # evaluated: isolate (row 2)
    _st(1, 1, 0, 0),   # precharge
    _st(0, 1, 1, 1),   # precharge done
    _st(0, 0, 1, 1),   # evaluate
]
SAMPLE = ["PC", "EV"]
# Power-up: inputs unset, then T low with S unset: nothing has set the held
# state, so the model shows x; S low then sets it (the first vector).
POWERUP = [{"in": {}, "out": {"PC": "x", "EV": "x"}},
           {"in": {"T": 0}, "out": {"PC": "x", "EV": "x"}}]


def _s(s, t):
    return {"S": s, "T": t}


# Timing arcs (Iltri specification, section 3.5): each sets the listed input
# states in turn, then moves `pin`; `when` is the Liberty condition, on the
# pins and the state table's internal nodes, under which the arc holds.
ARCS = [
    # EV = !S, whatever the state
    dict(pin="S", edge="rise", setup=[_s(0, 0)], outputs=[("EV", "fall")], when=""),
    dict(pin="S", edge="fall", setup=[_s(0, 0), _s(1, 0), _s(1, 1)], outputs=[("EV", "rise")],
         when=""),
    # PC falls: the acknowledge arrives after S (guard armed) ...
    dict(pin="T", edge="rise", setup=[_s(0, 0), _s(1, 0)], outputs=[("PC", "fall")],
         when="S&G"),
    # ... or before it (a sink that acknowledges at once)
    dict(pin="S", edge="rise", setup=[_s(0, 0), _s(0, 1)], outputs=[("PC", "fall")],
         when="T&G"),
    # PC rises when the stage's precharge is done, T still high or released
    dict(pin="S", edge="fall", setup=[_s(0, 0), _s(1, 0), _s(1, 1)], outputs=[("PC", "rise")],
         when="P&T"),
    dict(pin="S", edge="fall", setup=[_s(0, 0), _s(1, 0), _s(1, 1), _s(1, 0)],
         outputs=[("PC", "rise")], when="P&!T"),
]


def schematic():
    """The Hdl21 module (built in the Hdl21 environment; see the schematic
    step). Widths in nm, L = 130 nm; terminals d g s b."""
    import hdl21 as h

    from iltri.schematic import mos

    @h.module
    class iltri_stagectl_x1:  # noqa: N801 (the cell's name)
        S, T = h.Inputs(2)
        PC, EV = h.Outputs(2)
        VDD, VSS = h.Ports(2)
        P, G, GB, A, B, C, D, E = h.Signals(8)
        # EV = not S
        MNE = mos("n", 420)(d=EV, g=S, s=VSS, b=VSS)
        MPE = mos("p", 640)(d=EV, g=S, s=VDD, b=VDD)
        # PC = not(S and ((T and G) or P)): pull-down S over (T-G || P)
        MN1 = mos("n", 640)(d=PC, g=S, s=A, b=VSS)
        MN2 = mos("n", 640)(d=A, g=T, s=B, b=VSS)
        MN3 = mos("n", 640)(d=B, g=G, s=VSS, b=VSS)
        MN4 = mos("n", 420)(d=A, g=P, s=VSS, b=VSS)
        # pull-up: S || P over (T || G)
        MP1 = mos("p", 640)(d=PC, g=S, s=VDD, b=VDD)
        MP2 = mos("p", 640)(d=PC, g=P, s=C, b=VDD)
        MP3 = mos("p", 640)(d=C, g=T, s=VDD, b=VDD)
        MP4 = mos("p", 640)(d=C, g=G, s=VDD, b=VDD)
        # P = not PC
        MNI = mos("n", 420)(d=P, g=PC, s=VSS, b=VSS)
        MPI = mos("p", 640)(d=P, g=PC, s=VDD, b=VDD)
        # G = not(P or (T and GB))
        MN5 = mos("n", 420)(d=G, g=P, s=VSS, b=VSS)
        MN6 = mos("n", 420)(d=G, g=T, s=D, b=VSS)
        MN7 = mos("n", 420)(d=D, g=GB, s=VSS, b=VSS)
        MP5 = mos("p", 640)(d=G, g=P, s=E, b=VDD)
        MP6 = mos("p", 640)(d=E, g=T, s=VDD, b=VDD)
        MP7 = mos("p", 640)(d=E, g=GB, s=VDD, b=VDD)
        # GB = not G
        MNG = mos("n", 420)(d=GB, g=G, s=VSS, b=VSS)
        MPG = mos("p", 640)(d=GB, g=G, s=VDD, b=VDD)

    return iltri_stagectl_x1


# The routed block (Iltri specification, section 4.7): two controllers as in
# a PD-Hybrid pipeline, each reading its own stage's detector (S) and the
# next stage's (T; the last one's T is a block input).
BLOCK = {"reads": {"cells": ["iltri_cd_x1:0", "iltri_cd_x1:1"], "pins": {"S": "S"},
                   "next": {"T": "S"}}}
