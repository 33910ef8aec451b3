"""iltri_inv_x4: static inverter, Y = not A, 4 fingers of sg13_lv_nmos W = 0.74 um and
sg13_lv_pmos W = 1.12 um, L = 0.13 um (Iltri specification, section 1.2; in
total W = 2.96 / 4.48 um, the widths of the kit's sg13g2_inv_4, for the
comparison of section 8).

This file is one of the cell's two sources (the other is the stick diagram):
ports, description and behaviour here are data read by the views and checks;
the Hdl21 module is built by `schematic()` in the Hdl21 environment only.
"""
from iltri import static

NAME = "iltri_inv_x4"
KIND = "logic"
DESCRIPTION = "Inverter, Y = !A, 4 fingers (NMOS 2.96 um, PMOS 4.48 um in total)"
PORTS = [("A", "input"), ("Y", "output"), ("VDD", "power"), ("VSS", "ground")]
FUNCTION = {"Y": "!A"}          # Liberty `function` of each output
VERILOG = """
  assign Y = ~A;
"""


def _truth(c):
    return {"Y": 1 - c["A"]}


VECTORS = static.vectors(["A"], _truth)
SAMPLE = ["Y"]
ARCS = static.arcs(["A"], _truth)
FINGERS = 4


def schematic():
    """The Hdl21 module: FINGERS parallel inverters (one device per finger,
    as drawn). Widths in nm, L = 130 nm; terminals d g s b."""
    import hdl21 as h

    from iltri.schematic import mos

    mod = h.Module(name=NAME)
    mod.A, mod.Y = h.Input(), h.Output()
    mod.VDD, mod.VSS = h.Port(), h.Port()
    for k in range(FINGERS):
        mod.add(mos("n", 740)(d=mod.Y, g=mod.A, s=mod.VSS, b=mod.VSS), name=f"MN{k}")
        mod.add(mos("p", 1120)(d=mod.Y, g=mod.A, s=mod.VDD, b=mod.VDD), name=f"MP{k}")
    return mod
