# Landed cell kept as a case that must fail the hold check (Iltri specification, section 4.3).
# This is the project's own earlier cell source of iltri_slg_and2_x1, as committed at
# a4ee82b (`git show a4ee82b:cells/iltri_slg_and2_x1/iltri_slg_and2_x1.py`), unchanged
# below this header; it is not a planted patch. Its schematic has no keeper on the low
# dynamic node. tests/test_hold.py reads its PORTS and its schematic's device count only;
# nothing in the product reads this file.
"""iltri_slg_and2_x1: dual-rail DR-SLG AND2 with separate pc and ev inputs.

Iltri specification, section 1.1; circuit after "Design of High Throughput
Digital Circuits Using Novel Asynchronous Pipeline Methods", sections 3.2.1.1
and 3.2.1.2, Table 3.1. PC-gated PMOS precharge XT and XF; an EV-gated NMOS
foot; XT discharges through (AT,BT) and XF through (AT,BF), (AF,BT), (AF,BF),
every path two series devices above the foot, so that exactly one path
conducts for a valid input; cross-coupled PMOS keepers on XT and XF;
QT = not XT, QF = not XF. States: evaluate (PC,EV)=(1,1), isolate (1,0)
holds, precharge (0,0).

This file is one of the cell's two sources (the other is the stick diagram):
ports, description and behaviour here are data read by the views and checks;
the Hdl21 module is built by `schematic()` in the Hdl21 environment only.
"""
NAME = "iltri_slg_and2_x1"
KIND = "logic"  # logic | tap | fill
DESCRIPTION = ("Dual-rail DR-SLG AND2 (Q = A and B), precharge PC active low, "
               "evaluate EV active high; XT/XF are the dynamic nodes for a "
               "PD-Hybrid completion detector")

# Port order of the .SUBCKT line and of the Verilog module; (name, direction)
PORTS = [
    ("AT", "input"), ("AF", "input"), ("BT", "input"), ("BF", "input"),
    ("PC", "input"), ("EV", "input"),
    ("QT", "output"), ("QF", "output"), ("XT", "output"), ("XF", "output"),
    ("VDD", "power"), ("VSS", "ground"),
]

# Behaviour: the body of the Verilog model (the views step writes the module
# header, the power-pin guard and the specify block from the Liberty file).
# X on an illegal input code (both rails of an input high) in evaluate, and on
# (PC,EV)=(0,1), where precharge and evaluate fight.
VERILOG = r"""
  reg xt, xf;
  wire a_bad = (AT === 1'b1) && (AF === 1'b1);
  wire b_bad = (BT === 1'b1) && (BF === 1'b1);
  wire path_t = AT & BT;
  wire path_f = (AT & BF) | (AF & BT) | (AF & BF);
  initial begin xt = 1'bx; xf = 1'bx; end
  always @(AT or AF or BT or BF or PC or EV) begin
    if (PC === 1'b0 && EV === 1'b0) begin          // precharge
      xt = 1'b1; xf = 1'b1;
    end else if (PC === 1'b1 && EV === 1'b0) begin // isolate: hold
      xt = xt; xf = xf;
    end else if (PC === 1'b1 && EV === 1'b1) begin // evaluate: nodes only fall
      if (a_bad || b_bad) begin
        xt = 1'bx; xf = 1'bx;
      end else begin
        if (path_t === 1'b1) xt = 1'b0; else if (path_t !== 1'b0) xt = 1'bx;
        if (path_f === 1'b1) xf = 1'b0; else if (path_f !== 1'b0) xf = 1'bx;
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

# Functional vector sequence, run on the extracted netlist in ngspice and on
# the Verilog model in iverilog (Iltri specification, section 4.3): precharge;
# evaluate each of the four input codes; isolate while the inputs change
# (outputs must hold); precharge again. Each step: the inputs applied, then
# the expected sampled outputs at the end of the step.
_SP = dict(AT=0, AF=0, BT=0, BF=0)                      # spacer
_CODES = {(a, b): dict(AT=a, AF=1 - a, BT=b, BF=1 - b) for a in (0, 1) for b in (0, 1)}


def _step(pc, ev, ins, xt, xf):
    return {"in": dict(PC=pc, EV=ev, **ins),
            "out": dict(XT=xt, XF=xf, QT=1 - xt, QF=1 - xf)}


def _vectors():
    seq = [_step(0, 0, _SP, 1, 1)]                       # precharge
    codes = list(_CODES)
    for i, (a, b) in enumerate(codes):
        q = a & b
        xt, xf = (0, 1) if q else (1, 0)
        nxt = _CODES[codes[(i + 1) % len(codes)]]
        seq += [
            _step(1, 0, _CODES[(a, b)], 1, 1),            # isolate, inputs arrive
            _step(1, 1, _CODES[(a, b)], xt, xf),          # evaluate
            _step(1, 0, nxt, xt, xf),                     # isolate, inputs change: hold
            _step(1, 0, _SP, xt, xf),                     # isolate, inputs to spacer: hold
            _step(0, 0, _SP, 1, 1),                       # precharge again
        ]
    return seq


VECTORS = _vectors()
SAMPLE = ["QT", "QF", "XT", "XF"]

# Power-up, run by the functional check before VECTORS (in the Verilog model
# before any precharge): first every input unset, then isolate (PC,EV)=(1,0)
# with the data inputs still unset. Nothing has set the dynamic nodes yet, so
# the model must show x on every sampled pin in both steps (a model that
# starts from a known state fails). In ngspice these steps are run but not
# judged; there an unset input is held at its level of the first vector, so
# PC and EV sit at 0 and the analog cell precharges during them.
_X = dict(QT="x", QF="x", XT="x", XF="x")
POWERUP = [
    {"in": {}, "out": _X},
    {"in": dict(PC=1, EV=0), "out": _X},
]

# Timing arcs for the Liberty characteriser (Iltri specification, section
# 3.5). A dynamic cell's arcs depend on the order of its control inputs, which
# the behaviour above does not give: each arc sets the listed input states in
# turn (every input named), then moves `pin` in the direction `edge`; each
# output listed switches in the direction given. EV rise evaluates a code
# (PC=1, nodes precharged); PC fall precharges from the evaluated state with
# EV=0; a data input rises in evaluate (PC=EV=1) with the other input valid.
# The switching energy of an arc is tabulated once, with its last output.


def _st(pc, ev, ins):
    return dict(PC=pc, EV=ev, **ins)


def _arcs():
    arcs = []
    for (a, b), code in _CODES.items():
        r = "T" if a & b else "F"                     # the rail that discharges
        arcs.append(dict(pin="EV", edge="rise",
                         setup=[_st(0, 0, code), _st(1, 0, code)],
                         outputs=[(f"X{r}", "fall"), (f"Q{r}", "rise")]))
        arcs.append(dict(pin="PC", edge="fall",
                         setup=[_st(0, 0, code), _st(1, 0, code), _st(1, 1, code), _st(1, 0, code)],
                         outputs=[(f"X{r}", "rise"), (f"Q{r}", "fall")]))
    for pin, other in (("AT", "BT"), ("AT", "BF"), ("AF", "BT"), ("AF", "BF"),
                       ("BT", "AT"), ("BT", "AF"), ("BF", "AT"), ("BF", "AF")):
        ins = dict(_SP, **{other: 1})
        r = "T" if {pin, other} == {"AT", "BT"} else "F"
        arcs.append(dict(pin=pin, edge="rise",
                         setup=[_st(0, 0, ins), _st(1, 0, ins), _st(1, 1, ins)],
                         outputs=[(f"Q{r}", "rise")]))
    return arcs


ARCS = _arcs()


def schematic():
    """The Hdl21 module (built in the Hdl21 environment; see the schematic
    step). Widths in nm, every L = 130 nm; terminals d g s b."""
    import hdl21 as h

    from iltri.schematic import mos

    @h.module
    class iltri_slg_and2_x1:  # noqa: N801 (the cell's name)
        AT, AF, BT, BF, PC, EV = h.Inputs(6)
        QT, QF, XT, XF = h.Outputs(4)
        VDD, VSS = h.Ports(2)
        N1, N2, N3, N4, NF = h.Signals(5)
        # precharge XT and XF while PC is low
        MPT = mos("p", 740)(d=XT, g=PC, s=VDD, b=VDD)
        MPF = mos("p", 740)(d=XF, g=PC, s=VDD, b=VDD)
        # cross-coupled keepers
        MKT = mos("p", 300)(d=XT, g=XF, s=VDD, b=VDD)
        MKF = mos("p", 300)(d=XF, g=XT, s=VDD, b=VDD)
        # output inverters QT = not XT, QF = not XF
        MPQT = mos("p", 1120)(d=QT, g=XT, s=VDD, b=VDD)
        MPQF = mos("p", 1120)(d=QF, g=XF, s=VDD, b=VDD)
        MNQT = mos("n", 740)(d=QT, g=XT, s=VSS, b=VSS)
        MNQF = mos("n", 740)(d=QF, g=XF, s=VSS, b=VSS)
        # evaluate foot
        MNEV = mos("n", 740)(d=NF, g=EV, s=VSS, b=VSS)
        # four pull-down paths, two series devices each above the foot
        MN1A = mos("n", 740)(d=XT, g=AT, s=N1, b=VSS)   # (AT, BT) -> XT
        MN1B = mos("n", 740)(d=N1, g=BT, s=NF, b=VSS)
        MN2A = mos("n", 740)(d=XF, g=AT, s=N2, b=VSS)   # (AT, BF) -> XF
        MN2B = mos("n", 740)(d=N2, g=BF, s=NF, b=VSS)
        MN3A = mos("n", 740)(d=XF, g=AF, s=N3, b=VSS)   # (AF, BT) -> XF
        MN3B = mos("n", 740)(d=N3, g=BT, s=NF, b=VSS)
        MN4A = mos("n", 740)(d=XF, g=AF, s=N4, b=VSS)   # (AF, BF) -> XF
        MN4B = mos("n", 740)(d=N4, g=BF, s=NF, b=VSS)

    return iltri_slg_and2_x1


# The routed block (Iltri specification, section 4.7): a chain of four stages,
# each stage's QT/QF into the next stage's AT/AF; PC and EV shared block-wide.
BLOCK = {"instances": 4, "chain": {"QT": "AT", "QF": "AF"}, "shared": ["PC", "EV"]}
