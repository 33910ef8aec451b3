"""iltri_fill2: 2-site filler: rails, NWell and pSD continuity only
(Iltri specification, section 1.2). No devices."""
NAME = "iltri_fill2"
KIND = "fill"
DESCRIPTION = "Filler, 2 sites: VDD and VSS rails, NWell and pSD continuity"
PORTS = [("VDD", "power"), ("VSS", "ground")]
VERILOG = ""
VECTORS = []
SAMPLE = []


def schematic():
    """The Hdl21 module: the supply ports, no devices."""
    from iltri.schematic import supply_only

    return supply_only(NAME, PORTS)
