"""iltri_slg_and2_x1: dual-rail DR-SLG AND2 with separate pc and ev inputs.

Iltri specification, section 1.1; circuit after "Design of High Throughput
Digital Circuits Using Novel Asynchronous Pipeline Methods", sections 3.2.1.1
and 3.2.1.2, Table 3.1. PC-gated PMOS precharge XT and XF; an EV-gated NMOS
foot; XT discharges through (AT,BT) and XF through (AT,BF), (AF,BT), (AF,BF),
every path two series devices above the foot, so that exactly one path
conducts for a valid input; cross-coupled PMOS keepers on XT and XF;
QT = not XT, QF = not XF. States: evaluate (PC,EV)=(1,1), isolate (1,0)
holds, precharge (0,0).

Full keeper (Iltri specification, section 4.3: both states held while a
pipeline stalls): besides the cross-coupled keepers, each dynamic node has a
feedback keeper from its output inverter, a weak PMOS (W 0.30, L 0.60) that
holds it high while its output is low, and an NMOS pair gated by its output
and by PC that holds it low while its output is high. The NMOS pair is off
in precharge (PC=0), so it never fights the precharge devices; the weak PMOS
is on at the start of evaluate and costs delay (stated on the datasheet).

This file is one of the cell's two sources (the other is the stick diagram):
ports, description and behaviour here are data read by the views and checks;
the Hdl21 module is built by `schematic()` in the Hdl21 environment only.
"""
from iltri import slg

NAME = "iltri_slg_and2_x1"
KIND = "logic"  # logic | tap | fill
DESCRIPTION = ("Dual-rail DR-SLG AND2 (Q = A and B), precharge PC active low, "
               "evaluate EV active high; XT/XF are the dynamic nodes for a "
               "PD-Hybrid completion detector")

INPUTS = ["A", "B"]


def FUNCTION_OF(code: dict) -> int:
    """Q as a function of the valid input code."""
    return code["A"] & code["B"]


# Port order of the .SUBCKT line and of the Verilog module; (name, direction)
PORTS = slg.ports(INPUTS)
# Behaviour, functional vectors (with data arriving in evaluate), power-up
# steps and timing arcs: shared by every DR-SLG gate (iltri/slg.py).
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
    class iltri_slg_and2_x1:  # noqa: N801 (the cell's name)
        AT, AF, BT, BF, PC, EV = h.Inputs(6)
        QT, QF, XT, XF = h.Outputs(4)
        VDD, VSS = h.Ports(2)
        N1, N2, N3, N4, NF, KT, KF = h.Signals(7)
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


# The routed block (Iltri specification, section 4.7): a chain of three
# stages, each stage's QT/QF into the next stage's AT/AF; PC and EV shared
# block-wide. Three, not four as before the full keeper: the block's timing is
# checked with a 2 ns clock (block.sdc), and at the slow corner EV through four
# stages in a row no longer fits it (`python3 -m iltri.block` on 2026-12-17
# with four stages and the carry gate's chain beside them: slow setup slack
# -0.0999 ns, EV to the fourth QF 1.70 ns); a self-timed pipeline puts one
# stage a pipeline step.
BLOCK = {"instances": 3, "chain": {"QT": "AT", "QF": "AF"}, "shared": ["PC", "EV"]}
