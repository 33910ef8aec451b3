"""iltri_tap: well tap, one site wide: ntap under VDD, ptap under VSS
(Iltri specification, section 2: logic cells are tapless). No devices."""
NAME = "iltri_tap"
KIND = "tap"
DESCRIPTION = "Well tap: ntap to VDD under the VDD rail, ptap to VSS under the VSS rail"
PORTS = [("VDD", "power"), ("VSS", "ground")]
VERILOG = ""
VECTORS = []
SAMPLE = []


def schematic():
    """The Hdl21 module: the supply ports, no devices."""
    from iltri.schematic import supply_only

    return supply_only(NAME, PORTS)
