# Iltri against the kit's standard cells

Figures reported against the kit (Iltri specification, section 8), written by `python3 -m iltri.kitcmp --commit`; do not edit. Ratios Iltri/kit at 0.0966 ns input transition and 0.0234 pF load, each Liberty table read by bilinear interpolation at that point; delay 50 % to 50 %, internal energy per output edge.

## Mapping

| Iltri cell | kit cell | pins (Iltri: kit) | built |
| --- | --- | --- | --- |
| iltri_inv_x1 | sg13g2_inv_1 | A: A, Y: Y | no |
| iltri_inv_x2 | sg13g2_inv_2 | A: A, Y: Y | no |
| iltri_inv_x4 | sg13g2_inv_4 | A: A, Y: Y | no |
| iltri_buf_x2 | sg13g2_buf_2 | A: A, X: X | no |
| iltri_buf_x4 | sg13g2_buf_4 | A: A, X: X | no |

## Runs

| corner | side | file | library | sha256 | date, revision |
| --- | --- | --- | --- | --- | --- |
| typ | Iltri | `lib/iltri_typ_1p20V_25C.lib` | iltri_typ_1p20V_25C | c47c72d7fceeb237 | not recorded in the file |
| typ | kit | `$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib` | sg13g2_stdcell_typ_1p20V_25C | 7677a8918689f452 | $Date: Tue Nov  4 21:19:14 2025 $, $Revision: 0.1.4 $ |
| slow | Iltri | `lib/iltri_slow_1p08V_125C.lib` | iltri_slow_1p08V_125C | 0905b8e46d1711a3 | not recorded in the file |
| slow | kit | `$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_slow_1p08V_125C.lib` | sg13g2_stdcell_slow_1p08V_125C | 1ac6a0301184b3a8 | $Date: Tue Nov  4 18:39:49 2025 $, $Revision: 0.1.4 $ |

## Ratios

No built cell has a counterpart: none of the cells of the mapping is built yet.
