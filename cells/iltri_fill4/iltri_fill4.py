"""iltri_fill4: 4-site filler: rails, NWell and pSD continuity only
(Iltri specification, section 1.2). No devices."""
NAME = "iltri_fill4"
KIND = "fill"
DESCRIPTION = "Filler, 4 sites: VDD and VSS rails, NWell and pSD continuity"
PORTS = [("VDD", "power"), ("VSS", "ground")]
VERILOG = ""
VECTORS = []
SAMPLE = []


def schematic():
    """The Hdl21 module: the supply ports, no devices."""
    from iltri.schematic import supply_only

    return supply_only(NAME, PORTS)
