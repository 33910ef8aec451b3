"""iltri_buf_x2: static buffer, X = A, two inverter stages (Iltri specification,
section 1.2): the first (sg13_lv_nmos W = 0.74 um, sg13_lv_pmos W = 1.12 um,
L = 0.13 um) drives the internal node AN, the second has 2 fingers of the same
devices (in total W = 1.48 / 2.24 um, the output stage of the kit's
sg13g2_buf_2, for the comparison of section 8).

This file is one of the cell's two sources (the other is the stick diagram):
ports, description and behaviour here are data read by the views and checks;
the Hdl21 module is built by `schematic()` in the Hdl21 environment only.
"""
from iltri import static

NAME = "iltri_buf_x2"
KIND = "logic"
DESCRIPTION = "Buffer, X = A, two stages, output stage 2 fingers (NMOS 1.48 um, PMOS 2.24 um)"
PORTS = [("A", "input"), ("X", "output"), ("VDD", "power"), ("VSS", "ground")]
FUNCTION = {"X": "A"}           # Liberty `function` of each output
VERILOG = """
  assign X = A;
"""


def _truth(c):
    return {"X": c["A"]}


VECTORS = static.vectors(["A"], _truth)
SAMPLE = ["X"]
ARCS = static.arcs(["A"], _truth)
FINGERS = 2                      # of the output stage


def schematic():
    """The Hdl21 module: inverter A -> AN, then FINGERS parallel inverters
    AN -> X (one device per finger, as drawn). Widths in nm, L = 130 nm;
    terminals d g s b."""
    import hdl21 as h

    from iltri.schematic import mos

    mod = h.Module(name=NAME)
    mod.A, mod.X = h.Input(), h.Output()
    mod.VDD, mod.VSS = h.Port(), h.Port()
    mod.AN = h.Signal()
    mod.add(mos("n", 740)(d=mod.AN, g=mod.A, s=mod.VSS, b=mod.VSS), name="MN0")
    mod.add(mos("p", 1120)(d=mod.AN, g=mod.A, s=mod.VDD, b=mod.VDD), name="MP0")
    for k in range(1, FINGERS + 1):
        mod.add(mos("n", 740)(d=mod.X, g=mod.AN, s=mod.VSS, b=mod.VSS), name=f"MN{k}")
        mod.add(mos("p", 1120)(d=mod.X, g=mod.AN, s=mod.VDD, b=mod.VDD), name=f"MP{k}")
    return mod
