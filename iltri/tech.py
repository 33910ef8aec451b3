"""The Iltri template and the kit's layers and design rules: the one technology
module (Iltri specification, section 2). Every layout step, LEF writer and check
takes its numbers from here; the values fixed by the specification are read from
the project's copy of it, the values the project fixes itself are set below.

Units: micrometres unless a name says otherwise; the database unit is 1 nm.
"""
from __future__ import annotations

from dataclasses import dataclass

from .spec import spec

DBU_UM = 0.001  # 1 nm database unit (the flow's GDS merge needs it)


def um2dbu(v: float) -> int:
    return int(round(v / DBU_UM))


# --- Layers: (GDS layer, datatype), the kit's names ------------------------
LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "nSD": (7, 0),
    "Metal1": (8, 0),
    "Metal1.pin": (8, 2),
    "Metal1.text": (8, 25),
    "Metal2": (10, 0),
    "Metal2.pin": (10, 2),
    "Metal2.text": (10, 25),
    "pSD": (14, 0),
    "Via1": (19, 0),
    "NWell": (31, 0),
    "prBoundary": (189, 4),
}

# --- Design rules that shape the cells (kit layout rules; um) --------------
RULES = {
    "Act.a_width": 0.15, "Act.b_space": 0.21, "Act.area": 0.122,
    "Gat.a_width": 0.13, "Gat.b_space": 0.18, "Gat.d_to_activ": 0.07,
    "Gat.c_endcap": 0.18, "Gat.area": 0.09,
    "Cnt.a_size": 0.16, "Cnt.b_space": 0.18, "Cnt.c_activ_enc": 0.07,
    "Cnt.d_poly_enc": 0.07, "Cnt.e_poly_to_activ": 0.14, "Cnt.f_to_gate": 0.11,
    "M1.a_width": 0.16, "M1.b_space": 0.18, "M1.e_space_wide": 0.22,
    "M1.area": 0.09, "M1.c1_cont_endenc": 0.05,
    "V1.a_size": 0.19, "V1.b_space": 0.22, "V1.c_m1_enc": 0.01,
    "V1.c1_m1_endenc": 0.05,
    "M2.a_width": 0.20, "M2.b_space": 0.21, "M2.area": 0.144,
    "NW.a_width": 0.62, "NW.b_space_same": 0.62, "NW.b_space_diff": 1.8,
    "NW.c_pactiv_enc": 0.31, "NW.d_nactiv_space": 0.31, "NW.e_ntap_enc": 0.24,
    "pSD.a_width": 0.31, "pSD.b_space": 0.31, "pSD.area": 0.25,
    "pSD.c_pactiv_enc": 0.18, "pSD.c1_pactiv_enc_pwell": 0.03,
    "pSD.d_pgate_enc": 0.30,
    "LU.a_ntap_dist": 20.0, "LU.b_ptap_dist": 20.0,
}


@dataclass(frozen=True)
class Template:
    """The row template: site, tracks, rails, wells and the pin access grid."""
    site_name: str
    site_w: float
    site_h: float
    tracks: int
    m1_pitch: float          # horizontal Metal1 tracks, y = k * m1_pitch
    m2_pitch: float          # vertical Metal2 tracks, x = m2_offset + j * m2_pitch
    m2_offset: float
    rail_w: float            # VDD/VSS Metal1 rails, centred on the top and bottom edges
    nwell_y0: float          # NWell from nwell_y0 to nwell_y1 (past the top edge)
    nwell_y1: float
    psd_y0: float            # pSD band over the PMOS, the same in every cell
    psd_y1: float
    tap_psd_half: float      # ptap pSD: +- this around the bottom edge
    devices: tuple
    vdd: float

    @property
    def m1_tracks(self) -> list[float]:
        """y of the Metal1 tracks a pin or wire may use (1 .. tracks-1; 0 and
        `tracks` lie under the rails)."""
        return [round(k * self.m1_pitch, 6) for k in range(1, self.tracks)]

    def m2_tracks(self, width: float) -> list[float]:
        """x of the Metal2 tracks inside a cell of this width."""
        n = int(round(width / self.m2_pitch))
        return [round(self.m2_offset + j * self.m2_pitch, 6) for j in range(n)]

    def pin_access_points(self, width: float) -> list[tuple[float, float]]:
        """Every Metal1-track / Metal2-track crossing in a cell: where a Via1
        may land on a pin (Iltri specification, section 2)."""
        return [(x, y) for x in self.m2_tracks(width) for y in self.m1_tracks]


def template() -> Template:
    t = spec()["template"]
    site = t["site"]
    return Template(
        site_name=site["name"], site_w=site["width_um"], site_h=site["height_um"],
        tracks=t["tracks"], m1_pitch=t["metal1_pitch_um"],
        m2_pitch=t["metal2_pitch_um"], m2_offset=t["metal2_pitch_um"] / 2,
        # Fixed by the project: a 0.30 um rail is the widest that leaves Metal1
        # tracks 1 and 11 usable (a wider line raises M1 spacing to 0.22 um).
        rail_w=0.30,
        # Fixed by the project: NWell and pSD edges, the same in every cell.
        nwell_y0=2.52, nwell_y1=5.43, psd_y0=2.52, psd_y1=4.86, tap_psd_half=0.27,
        devices=tuple(t["devices"]), vdd=t["vdd_v"],
    )
