# Iltri against the kit's standard cells

Figures reported against the kit (Iltri specification, section 8), written by `python3 -m iltri.kitcmp --commit`; do not edit. Ratios Iltri/kit at 0.0966 ns input transition and 0.0234 pF load, each Liberty table read by bilinear interpolation at that point; delay 50 % to 50 %, internal energy per output edge.

## Mapping

| Iltri cell | kit cell | pins (Iltri: kit) | built |
| --- | --- | --- | --- |
| iltri_inv_x1 | sg13g2_inv_1 | A: A, Y: Y | yes |
| iltri_inv_x2 | sg13g2_inv_2 | A: A, Y: Y | yes |
| iltri_inv_x4 | sg13g2_inv_4 | A: A, Y: Y | yes |
| iltri_buf_x2 | sg13g2_buf_2 | A: A, X: X | yes |
| iltri_buf_x4 | sg13g2_buf_4 | A: A, X: X | yes |

## Runs

| corner | side | file | library | sha256 | date, revision |
| --- | --- | --- | --- | --- | --- |
| typ | Iltri | `lib/iltri_typ_1p20V_25C.lib` | iltri_typ_1p20V_25C | bb95f90e39e66792 | not recorded in the file |
| typ | kit | `$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib` | sg13g2_stdcell_typ_1p20V_25C | 7677a8918689f452 | $Date: Tue Nov  4 21:19:14 2025 $, $Revision: 0.1.4 $ |
| slow | Iltri | `lib/iltri_slow_1p08V_125C.lib` | iltri_slow_1p08V_125C | b8add6291f542386 | not recorded in the file |
| slow | kit | `$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_slow_1p08V_125C.lib` | sg13g2_stdcell_slow_1p08V_125C | 1ac6a0301184b3a8 | $Date: Tue Nov  4 18:39:49 2025 $, $Revision: 0.1.4 $ |

## Ratios

| Iltri cell | kit cell | corner | quantity | arc | when | output edge | Iltri | kit | Iltri/kit | run |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| iltri_inv_x1 | sg13g2_inv_1 | typ | area (um2) | - | - | - | 7.2576 | 5.4432 | 1.3333 | iltri bb95f90e / kit 7677a891 |
| iltri_inv_x1 | sg13g2_inv_1 | typ | delay (ps) | A -> Y | - | rise | 124.88 | 127.38 | 0.9804 | iltri bb95f90e / kit 7677a891 |
| iltri_inv_x1 | sg13g2_inv_1 | typ | delay (ps) | A -> Y | - | fall | 115.64 | 117.85 | 0.9813 | iltri bb95f90e / kit 7677a891 |
| iltri_inv_x1 | sg13g2_inv_1 | typ | energy (fJ) | A -> Y | - | rise | 3.885 | 1.711 | 2.2708 | iltri bb95f90e / kit 7677a891 |
| iltri_inv_x1 | sg13g2_inv_1 | typ | energy (fJ) | A -> Y | - | fall | -0.519 | 1.753 | -0.2959 | iltri bb95f90e / kit 7677a891 |
| iltri_inv_x1 | sg13g2_inv_1 | slow | area (um2) | - | - | - | 7.2576 | 5.4432 | 1.3333 | iltri b8add629 / kit 1ac6a030 |
| iltri_inv_x1 | sg13g2_inv_1 | slow | delay (ps) | A -> Y | - | rise | 171.42 | 172.19 | 0.9955 | iltri b8add629 / kit 1ac6a030 |
| iltri_inv_x1 | sg13g2_inv_1 | slow | delay (ps) | A -> Y | - | fall | 160.99 | 162.22 | 0.9924 | iltri b8add629 / kit 1ac6a030 |
| iltri_inv_x1 | sg13g2_inv_1 | slow | energy (fJ) | A -> Y | - | rise | 3.188 | 1.470 | 2.1683 | iltri b8add629 / kit 1ac6a030 |
| iltri_inv_x1 | sg13g2_inv_1 | slow | energy (fJ) | A -> Y | - | fall | -0.274 | 1.503 | -0.1824 | iltri b8add629 / kit 1ac6a030 |
| iltri_inv_x2 | sg13g2_inv_2 | typ | area (um2) | - | - | - | 9.6768 | 7.2576 | 1.3333 | iltri bb95f90e / kit 7677a891 |
| iltri_inv_x2 | sg13g2_inv_2 | typ | delay (ps) | A -> Y | - | rise | 86.85 | 79.17 | 1.0969 | iltri bb95f90e / kit 7677a891 |
| iltri_inv_x2 | sg13g2_inv_2 | typ | delay (ps) | A -> Y | - | fall | 81.73 | 74.83 | 1.0923 | iltri bb95f90e / kit 7677a891 |
| iltri_inv_x2 | sg13g2_inv_2 | typ | energy (fJ) | A -> Y | - | rise | 6.977 | 2.947 | 2.3676 | iltri bb95f90e / kit 7677a891 |
| iltri_inv_x2 | sg13g2_inv_2 | typ | energy (fJ) | A -> Y | - | fall | -1.633 | 2.638 | -0.6189 | iltri bb95f90e / kit 7677a891 |
| iltri_inv_x2 | sg13g2_inv_2 | slow | area (um2) | - | - | - | 9.6768 | 7.2576 | 1.3333 | iltri b8add629 / kit 1ac6a030 |
| iltri_inv_x2 | sg13g2_inv_2 | slow | delay (ps) | A -> Y | - | rise | 116.40 | 107.88 | 1.0789 | iltri b8add629 / kit 1ac6a030 |
| iltri_inv_x2 | sg13g2_inv_2 | slow | delay (ps) | A -> Y | - | fall | 111.38 | 102.95 | 1.0819 | iltri b8add629 / kit 1ac6a030 |
| iltri_inv_x2 | sg13g2_inv_2 | slow | energy (fJ) | A -> Y | - | rise | 5.650 | 2.375 | 2.3784 | iltri b8add629 / kit 1ac6a030 |
| iltri_inv_x2 | sg13g2_inv_2 | slow | energy (fJ) | A -> Y | - | fall | -1.081 | 2.159 | -0.5007 | iltri b8add629 / kit 1ac6a030 |
| iltri_inv_x4 | sg13g2_inv_4 | typ | area (um2) | - | - | - | 14.5152 | 10.8864 | 1.3333 | iltri bb95f90e / kit 7677a891 |
| iltri_inv_x4 | sg13g2_inv_4 | typ | delay (ps) | A -> Y | - | rise | 63.57 | 54.23 | 1.1722 | iltri bb95f90e / kit 7677a891 |
| iltri_inv_x4 | sg13g2_inv_4 | typ | delay (ps) | A -> Y | - | fall | 60.48 | 52.71 | 1.1475 | iltri bb95f90e / kit 7677a891 |
| iltri_inv_x4 | sg13g2_inv_4 | typ | energy (fJ) | A -> Y | - | rise | 13.411 | 5.735 | 2.3384 | iltri bb95f90e / kit 7677a891 |
| iltri_inv_x4 | sg13g2_inv_4 | typ | energy (fJ) | A -> Y | - | fall | -3.511 | 4.860 | -0.7224 | iltri bb95f90e / kit 7677a891 |
| iltri_inv_x4 | sg13g2_inv_4 | slow | area (um2) | - | - | - | 14.5152 | 10.8864 | 1.3333 | iltri b8add629 / kit 1ac6a030 |
| iltri_inv_x4 | sg13g2_inv_4 | slow | delay (ps) | A -> Y | - | rise | 85.74 | 75.02 | 1.1428 | iltri b8add629 / kit 1ac6a030 |
| iltri_inv_x4 | sg13g2_inv_4 | slow | delay (ps) | A -> Y | - | fall | 82.57 | 72.67 | 1.1362 | iltri b8add629 / kit 1ac6a030 |
| iltri_inv_x4 | sg13g2_inv_4 | slow | energy (fJ) | A -> Y | - | rise | 10.724 | 4.399 | 2.4377 | iltri b8add629 / kit 1ac6a030 |
| iltri_inv_x4 | sg13g2_inv_4 | slow | energy (fJ) | A -> Y | - | fall | -2.425 | 3.866 | -0.6272 | iltri b8add629 / kit 1ac6a030 |
| iltri_buf_x2 | sg13g2_buf_2 | typ | area (um2) | - | - | - | 12.0960 | 9.0720 | 1.3333 | iltri bb95f90e / kit 7677a891 |
| iltri_buf_x2 | sg13g2_buf_2 | typ | delay (ps) | A -> X | - | rise | 115.53 | 128.34 | 0.9002 | iltri bb95f90e / kit 7677a891 |
| iltri_buf_x2 | sg13g2_buf_2 | typ | delay (ps) | A -> X | - | fall | 116.22 | 128.05 | 0.9076 | iltri bb95f90e / kit 7677a891 |
| iltri_buf_x2 | sg13g2_buf_2 | typ | energy (fJ) | A -> X | - | rise | 6.383 | 9.809 | 0.6507 | iltri bb95f90e / kit 7677a891 |
| iltri_buf_x2 | sg13g2_buf_2 | typ | energy (fJ) | A -> X | - | fall | 11.108 | 9.618 | 1.1549 | iltri bb95f90e / kit 7677a891 |
| iltri_buf_x2 | sg13g2_buf_2 | slow | area (um2) | - | - | - | 12.0960 | 9.0720 | 1.3333 | iltri b8add629 / kit 1ac6a030 |
| iltri_buf_x2 | sg13g2_buf_2 | slow | delay (ps) | A -> X | - | rise | 166.96 | 182.04 | 0.9171 | iltri b8add629 / kit 1ac6a030 |
| iltri_buf_x2 | sg13g2_buf_2 | slow | delay (ps) | A -> X | - | fall | 167.68 | 180.48 | 0.9291 | iltri b8add629 / kit 1ac6a030 |
| iltri_buf_x2 | sg13g2_buf_2 | slow | energy (fJ) | A -> X | - | rise | 5.303 | 7.758 | 0.6835 | iltri b8add629 / kit 1ac6a030 |
| iltri_buf_x2 | sg13g2_buf_2 | slow | energy (fJ) | A -> X | - | fall | 9.040 | 7.679 | 1.1772 | iltri b8add629 / kit 1ac6a030 |
| iltri_buf_x4 | sg13g2_buf_4 | typ | area (um2) | - | - | - | 16.9344 | 14.5152 | 1.1667 | iltri bb95f90e / kit 7677a891 |
| iltri_buf_x4 | sg13g2_buf_4 | typ | delay (ps) | A -> X | - | rise | 121.62 | 131.14 | 0.9274 | iltri bb95f90e / kit 7677a891 |
| iltri_buf_x4 | sg13g2_buf_4 | typ | delay (ps) | A -> X | - | fall | 127.71 | 115.62 | 1.1046 | iltri bb95f90e / kit 7677a891 |
| iltri_buf_x4 | sg13g2_buf_4 | typ | energy (fJ) | A -> X | - | rise | 12.771 | 17.974 | 0.7105 | iltri bb95f90e / kit 7677a891 |
| iltri_buf_x4 | sg13g2_buf_4 | typ | energy (fJ) | A -> X | - | fall | 17.443 | 18.084 | 0.9646 | iltri bb95f90e / kit 7677a891 |
| iltri_buf_x4 | sg13g2_buf_4 | slow | area (um2) | - | - | - | 16.9344 | 14.5152 | 1.1667 | iltri b8add629 / kit 1ac6a030 |
| iltri_buf_x4 | sg13g2_buf_4 | slow | delay (ps) | A -> X | - | rise | 172.71 | 183.43 | 0.9415 | iltri b8add629 / kit 1ac6a030 |
| iltri_buf_x4 | sg13g2_buf_4 | slow | delay (ps) | A -> X | - | fall | 180.04 | 159.02 | 1.1321 | iltri b8add629 / kit 1ac6a030 |
| iltri_buf_x4 | sg13g2_buf_4 | slow | energy (fJ) | A -> X | - | rise | 10.415 | 14.049 | 0.7414 | iltri b8add629 / kit 1ac6a030 |
| iltri_buf_x4 | sg13g2_buf_4 | slow | energy (fJ) | A -> X | - | fall | 14.155 | 14.257 | 0.9928 | iltri b8add629 / kit 1ac6a030 |
