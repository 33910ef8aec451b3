"""iltri_cd_x1: PD-Hybrid completion detector (Iltri specification, section
1.1; "Design of High Throughput Digital Circuits Using Novel Asynchronous
Pipeline Methods", section 3.2.2.1, Figure 3.9): a static NAND2 that reads the
dynamic nodes XT and XF of a DR-SLG gate. S = !(XT & XF): high when one node
is low (evaluation done), low when both are high (precharge done).

Circuit: NMOS stack MN1 (d S, g XT, s M) over MN2 (d M, g XF, s VSS),
sg13_lv_nmos W = 0.42 um each; PMOS MP1 (g XT) and MP2 (g XF) in parallel from
S to VDD, sg13_lv_pmos W = 0.74 um each; L = 0.13 um.

Why these sizes. The detector must not report "precharge done" before the
SLG gate's outputs have returned to spacer, so its switching threshold with
both inputs rising together must lie above the switching threshold of the SLG
gate's output inverter (0.545 V at the slow corner, the hold report's
figure). A schematic-level DC sweep at slow (mos_ss, 1.08 V, 125 C) gave
0.620 V with both inputs together and 0.562 V with one input (the other at
VDD); with PMOS W 0.42 (NMOS 0.42) it gave 0.592 / 0.531 V, too low. On the
extracted cell (Magic, C only), `build/venv/bin/python tests/test_cd.py`
(DC sweeps, 0.5 mV steps; the same bench is the test tests/test_cd.py):
  typ  (mos_tt, 1.20 V, 25 C):  both 0.6871 V, XT alone 0.6233 V, XF alone
       0.6193 V; the SLG AND2's output inverter 0.6059 V;
  slow (mos_ss, 1.08 V, 125 C): both 0.6200 V, XT alone 0.5619 V, XF alone
       0.5604 V; the SLG AND2's output inverter 0.5453 V.
The input capacitance of each pin is the load the detector puts on XT and XF;
five times it (the detector and its wire, iltri/slg.py DETECTOR_LOAD_FACTOR)
is the stated load of the DR-SLG gates' dynamic nodes (Iltri specification,
section 3.5). In the cell's own Liberty at typ, XT 2.13 fF and XF 2.05 fF,
against 2.89 fF and 2.98 fF for pins A and B of the kit's sg13g2_nand2_1 in
the kit's Liberty (74 % and 69 %; the project's figure is a full-swing charge,
the kit's is not, so the two are not measured alike).

This file is one of the cell's two sources (the other is the stick diagram):
ports, description and behaviour here are data read by the views and checks;
the Hdl21 module is built by `schematic()` in the Hdl21 environment only.
"""
from iltri import static

NAME = "iltri_cd_x1"
KIND = "logic"
DESCRIPTION = ("PD-Hybrid completion detector, S = !(XT & XF): a static NAND2 on a DR-SLG "
               "gate's dynamic nodes (NMOS 0.42 um in series, PMOS 0.74 um in parallel)")
PORTS = [("XT", "input"), ("XF", "input"), ("S", "output"), ("VDD", "power"), ("VSS", "ground")]
FUNCTION = {"S": "!(XT&XF)"}    # Liberty `function` of each output
VERILOG = """
  assign S = ~(XT & XF);
"""


def _truth(c):
    return {"S": 1 - (c["XT"] & c["XF"])}


VECTORS = static.vectors(["XT", "XF"], _truth)
SAMPLE = ["S"]
ARCS = static.arcs(["XT", "XF"], _truth)
# The characteriser's settling windows are this many times an x1 inverter's:
# S falls through two 0.42 um NMOS in series (at slow, with 0.108 pF, the
# inverter's window ended with S still 2.3 mV above VSS).
SETTLE_FACTOR = 3


def schematic():
    """The Hdl21 module: the NMOS stack S -[XT]- M -[XF]- VSS and the two
    PMOS in parallel from S to VDD. Widths in nm, L = 130 nm; terminals d g s b."""
    import hdl21 as h

    from iltri.schematic import mos

    mod = h.Module(name=NAME)
    mod.XT, mod.XF, mod.S = h.Input(), h.Input(), h.Output()
    mod.VDD, mod.VSS = h.Port(), h.Port()
    mod.M = h.Signal()
    mod.add(mos("n", 420)(d=mod.S, g=mod.XT, s=mod.M, b=mod.VSS), name="MN1")
    mod.add(mos("n", 420)(d=mod.M, g=mod.XF, s=mod.VSS, b=mod.VSS), name="MN2")
    mod.add(mos("p", 740)(d=mod.S, g=mod.XT, s=mod.VDD, b=mod.VDD), name="MP1")
    mod.add(mos("p", 740)(d=mod.S, g=mod.XF, s=mod.VDD, b=mod.VDD), name="MP2")
    return mod


# The routed block (Iltri specification, section 4.7): one detector on the
# dynamic nodes of each DR-SLG gate's first instance, as in a PD-Hybrid stage
# (the other instances' XT/XF stay open).
BLOCK = {"reads": {"cells": ["iltri_slg_and2_x1", "iltri_slg_facarry_x1"],
                   "pins": {"XT": "XT", "XF": "XF"}}}
