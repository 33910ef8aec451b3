"""iltri_slg_facarry_x1: DR-SLG full-adder carry gate with separate pc and ev
inputs (Iltri specification, section 1.1; circuit after "Design of High
Throughput Digital Circuits Using Novel Asynchronous Pipeline Methods",
section 4.2, the FA-carry SLG, built as its sections 3.2.1.1 and 3.2.1.2 ask:
every pull-down path has the same number of series devices and exactly one
path conducts for each valid input).

Q = majority(A, B, C), C being the carry in. PC-gated PMOS precharge XT and
XF; an EV-gated NMOS foot NF; a three-level pull-down tree above it, every
path three series devices above the foot:
- level 1 (on the foot): AT to node P1, AF to node P0;
- level 2: BT from P1 to D1 (A=B=1), BF from P1 and BT from P0 to M (A and B
  differ: the carry is C), BF from P0 to D0 (A=B=0);
- level 3 (under the dynamic nodes): CT and CF in parallel from D1 to XT; CT
  from M to XT and CF from M to XF; CT and CF in parallel from D0 to XF.
For a valid code exactly one of each rail pair conducts, so exactly one path
of three devices connects a dynamic node to the foot. The carry in C sits
nearest the dynamic nodes: in a ripple-carry adder it is the input that
arrives last. Cross-coupled PMOS keepers and the same full keeper as
iltri_slg_and2_x1 (weak feedback PMOS from each output; an NMOS pair gated by
the output and by PC); QT = not XT, QF = not XF. States: evaluate
(PC,EV)=(1,1), isolate (1,0) holds, precharge (0,0).

This file is one of the cell's two sources (the other is the stick diagram):
ports, description and behaviour here are data read by the views and checks;
the Hdl21 module is built by `schematic()` in the Hdl21 environment only.
"""
from iltri import slg

NAME = "iltri_slg_facarry_x1"
KIND = "logic"  # logic | tap | fill
DESCRIPTION = ("Dual-rail DR-SLG full-adder carry (Q = majority of A, B and carry in C), "
               "precharge PC active low, evaluate EV active high; XT/XF are the dynamic "
               "nodes for a PD-Hybrid completion detector")

INPUTS = ["A", "B", "C"]


def FUNCTION_OF(code: dict) -> int:
    """Q as a function of the valid input code: the carry out."""
    return int(code["A"] + code["B"] + code["C"] >= 2)


PORTS = slg.ports(INPUTS)
VERILOG = slg.verilog(INPUTS, FUNCTION_OF)
VECTORS = slg.vectors(INPUTS, FUNCTION_OF)
SAMPLE = slg.SAMPLE
POWERUP = slg.powerup()
ARCS = slg.arcs(INPUTS, FUNCTION_OF)


def schematic():
    """The Hdl21 module (built in the Hdl21 environment; see the schematic
    step). Widths in nm, L = 130 nm unless given; terminals d g s b."""
    import hdl21 as h

    from iltri.schematic import mos

    @h.module
    class iltri_slg_facarry_x1:  # noqa: N801 (the cell's name)
        AT, AF, BT, BF, CT, CF, PC, EV = h.Inputs(8)
        QT, QF, XT, XF = h.Outputs(4)
        VDD, VSS = h.Ports(2)
        NF, P1, P0, D1, M, D0, KT, KF = h.Signals(8)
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
        # full keeper: weak feedback PMOS from each output, and an NMOS pair
        # gated by the output and by PC (off in precharge)
        MFT = mos("p", 300, 600)(d=XT, g=QT, s=VDD, b=VDD)
        MFF = mos("p", 300, 600)(d=XF, g=QF, s=VDD, b=VDD)
        MLT = mos("n", 300)(d=XT, g=QT, s=KT, b=VSS)
        MLPT = mos("n", 300)(d=KT, g=PC, s=VSS, b=VSS)
        MLF = mos("n", 300)(d=XF, g=QF, s=KF, b=VSS)
        MLPF = mos("n", 300)(d=KF, g=PC, s=VSS, b=VSS)
        # evaluate foot
        MNEV = mos("n", 740)(d=NF, g=EV, s=VSS, b=VSS)
        # level 1: A
        MA1 = mos("n", 740)(d=P1, g=AT, s=NF, b=VSS)
        MA0 = mos("n", 740)(d=P0, g=AF, s=NF, b=VSS)
        # level 2: B
        MB11 = mos("n", 740)(d=D1, g=BT, s=P1, b=VSS)    # A=1, B=1
        MB10 = mos("n", 740)(d=M, g=BF, s=P1, b=VSS)     # A=1, B=0
        MB01 = mos("n", 740)(d=M, g=BT, s=P0, b=VSS)     # A=0, B=1
        MB00 = mos("n", 740)(d=D0, g=BF, s=P0, b=VSS)    # A=0, B=0
        # level 3: C, under the dynamic nodes
        MC1T = mos("n", 740)(d=XT, g=CT, s=D1, b=VSS)
        MC1F = mos("n", 740)(d=XT, g=CF, s=D1, b=VSS)
        MCMT = mos("n", 740)(d=XT, g=CT, s=M, b=VSS)
        MCMF = mos("n", 740)(d=XF, g=CF, s=M, b=VSS)
        MC0T = mos("n", 740)(d=XF, g=CT, s=D0, b=VSS)
        MC0F = mos("n", 740)(d=XF, g=CF, s=D0, b=VSS)

    return iltri_slg_facarry_x1


# The routed block (Iltri specification, section 4.7): a ripple chain of two
# carry gates, the first stage's QT/QF into the second's carry in CT/CF; A and
# B block inputs of each stage; PC and EV shared block-wide. Two, not four as
# the AND2's chain: the block's timing is checked with a 2 ns clock
# (block.sdc), and at the slow corner four carry stages in a row (EV through
# three carry ins) do not fit it, nor do three (trial runs of
# `python3 -m iltri.block` with BLOCK instances 4 and 3 on 2026-12-17: slow
# setup slack -0.30 ns and -0.035 ns); a self-timed pipeline puts one stage
# a pipeline step.
BLOCK = {"instances": 2, "chain": {"QT": "CT", "QF": "CF"}, "shared": ["PC", "EV"]}
