"""Antenna areas of a cell's pins, from the layout (Iltri specification,
section 3, item 3: "LEF ... with antenna gate and diffusion areas per pin as
the kit's LEF gives them").

The nets come from the layout itself: KLayout's LayoutToNetlist extracts the
cell's connectivity (Metal1 - Cont - GatPoly, Metal1 - Cont - diffusion),
and each net is named by the Metal1 label (Metal1.text) on it, as the kit's
LVS deck names them. Per net:

  gate area       GatPoly over Activ (the channel, W x L of each gate) on the
                  net's poly: the kit's ANTENNAGATEAREA (sg13g2_inv_2: A gates
                  2 x (0.74 + 1.12) um x 0.13 um = 0.4836 um2)
  diffusion area  Activ outside GatPoly contacted by the net: the kit's
                  ANTENNADIFFAREA

Areas are exact at the 1 nm database unit (integers in nm2)."""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

from .tech import LAYERS


class AntennaError(ValueError):
    """A layout whose pin areas cannot be found."""


@dataclass(frozen=True)
class Areas:
    gate_nm2: int
    diff_nm2: int

    @property
    def gate_um2(self) -> float:
        return self.gate_nm2 * 1e-6

    @property
    def diff_um2(self) -> float:
        return self.diff_nm2 * 1e-6


def net_areas(ly, cell, label_layers=("Metal1.text",)) -> dict[str, Areas]:
    """{net name: Areas} of every labelled net of `cell` (a klayout.db Cell
    of Layout `ly`, 1 nm database unit), extracted flat. Raises on a label
    that names two nets or a net named by two labels."""
    import klayout.db as kdb

    if abs(ly.dbu - 0.001) > 1e-12:
        raise AntennaError(f"database unit {ly.dbu} um, not 0.001")

    def idx(key):
        li = ly.find_layer(*LAYERS[key])
        return li if li is not None else ly.layer(*LAYERS[key])

    l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(ly, cell, []))
    activ = l2n.make_layer(idx("Activ"), "activ")
    poly = l2n.make_layer(idx("GatPoly"), "poly")
    cont = l2n.make_layer(idx("Cont"), "cont")
    m1 = l2n.make_layer(idx("Metal1"), "m1")
    texts = [l2n.make_text_layer(idx(k), f"text{i}") for i, k in enumerate(label_layers)]
    sd = activ - poly
    l2n.register(sd, "sd")
    for layer in (activ, poly, cont, m1, sd):
        l2n.connect(layer)
    l2n.connect(m1, cont)
    l2n.connect(cont, poly)
    l2n.connect(cont, sd)
    for t in texts:
        l2n.connect(m1, t)
    l2n.extract_netlist()
    circuits = list(l2n.netlist().each_circuit())
    if len(circuits) != 1:
        raise AntennaError(f"{cell.name}: {len(circuits)} circuits extracted, expected 1")
    activ_all = kdb.Region(cell.begin_shapes_rec(idx("Activ")))
    out: dict[str, Areas] = {}
    for net in circuits[0].each_net():
        name = net.name
        if not name:
            continue
        if "," in name:
            raise AntennaError(f"{cell.name}: one net carries labels {name}")
        if name in out:
            raise AntennaError(f"{cell.name}: label {name} on two nets")
        gate = (l2n.shapes_of_net(net, poly, True) & activ_all).merged()
        diff = l2n.shapes_of_net(net, sd, True).merged()
        out[name] = Areas(int(gate.area()), int(diff.area()))
    return out


def pin_areas(gds: Path, name: str, pins: list[str],
              label_layers=("Metal1.text",)) -> dict[str, Areas]:
    """{pin: Areas} of each pin of cell `name` in `gds`; raises if a pin names no net."""
    import klayout.db as kdb

    if not Path(gds).is_file():
        raise AntennaError(f"layout missing: {gds}")
    ly = kdb.Layout()
    try:
        ly.read(str(gds))
    except Exception as exc:  # noqa: BLE001 - any read error is a failure
        raise AntennaError(f"{gds}: layout does not read: {exc}") from None
    cell = ly.cell(name)
    if cell is None:
        raise AntennaError(f"{gds}: no cell {name}")
    nets = net_areas(ly, cell, label_layers)
    missing = [p for p in pins if p not in nets]
    if missing:
        raise AntennaError(f"{name}: no labelled net for pins {missing}")
    return {p: nets[p] for p in pins}
