"""iltri_fill1: one-site filler: rails, NWell and pSD continuity only
(Iltri specification, section 1.2). No devices."""
NAME = "iltri_fill1"
KIND = "fill"
DESCRIPTION = "Filler, one site: VDD and VSS rails, NWell and pSD continuity"
PORTS = [("VDD", "power"), ("VSS", "ground")]
VERILOG = ""
VECTORS = []
SAMPLE = []


def schematic():
    """The Hdl21 module: the supply ports, no devices."""
    from iltri.schematic import supply_only

    return supply_only(NAME, PORTS)
