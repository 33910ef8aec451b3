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
| typ | Iltri | `lib/iltri_typ_1p20V_25C.lib` | iltri_typ_1p20V_25C | 71e2936f9fe64b27 | not recorded in the file |
| typ | kit | `$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib` | sg13g2_stdcell_typ_1p20V_25C | 7677a8918689f452 | $Date: Tue Nov  4 21:19:14 2025 $, $Revision: 0.1.4 $ |
| slow | Iltri | `lib/iltri_slow_1p08V_125C.lib` | iltri_slow_1p08V_125C | 4b8dc8dc319929a6 | not recorded in the file |
| slow | kit | `$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_slow_1p08V_125C.lib` | sg13g2_stdcell_slow_1p08V_125C | 1ac6a0301184b3a8 | $Date: Tue Nov  4 18:39:49 2025 $, $Revision: 0.1.4 $ |

## Ratios

| Iltri cell | kit cell | corner | quantity | arc | when | output edge | Iltri | kit | Iltri/kit | run |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| iltri_inv_x1 | sg13g2_inv_1 | typ | area (um2) | - | - | - | 7.2576 | 5.4432 | 1.3333 | iltri 71e2936f / kit 7677a891 |
| iltri_inv_x1 | sg13g2_inv_1 | typ | delay (ps) | A -> Y | - | rise | 124.88 | 127.38 | 0.9804 | iltri 71e2936f / kit 7677a891 |
| iltri_inv_x1 | sg13g2_inv_1 | typ | delay (ps) | A -> Y | - | fall | 115.64 | 117.85 | 0.9813 | iltri 71e2936f / kit 7677a891 |
| iltri_inv_x1 | sg13g2_inv_1 | typ | energy (fJ) | A -> Y | - | rise | 1.664 | 1.711 | 0.9729 | iltri 71e2936f / kit 7677a891 |
| iltri_inv_x1 | sg13g2_inv_1 | typ | energy (fJ) | A -> Y | - | fall | 1.703 | 1.753 | 0.9719 | iltri 71e2936f / kit 7677a891 |
| iltri_inv_x1 | sg13g2_inv_1 | slow | area (um2) | - | - | - | 7.2576 | 5.4432 | 1.3333 | iltri 4b8dc8dc / kit 1ac6a030 |
| iltri_inv_x1 | sg13g2_inv_1 | slow | delay (ps) | A -> Y | - | rise | 171.42 | 172.19 | 0.9955 | iltri 4b8dc8dc / kit 1ac6a030 |
| iltri_inv_x1 | sg13g2_inv_1 | slow | delay (ps) | A -> Y | - | fall | 160.99 | 162.22 | 0.9924 | iltri 4b8dc8dc / kit 1ac6a030 |
| iltri_inv_x1 | sg13g2_inv_1 | slow | energy (fJ) | A -> Y | - | rise | 1.440 | 1.470 | 0.9792 | iltri 4b8dc8dc / kit 1ac6a030 |
| iltri_inv_x1 | sg13g2_inv_1 | slow | energy (fJ) | A -> Y | - | fall | 1.474 | 1.503 | 0.9810 | iltri 4b8dc8dc / kit 1ac6a030 |
| iltri_inv_x2 | sg13g2_inv_2 | typ | area (um2) | - | - | - | 9.6768 | 7.2576 | 1.3333 | iltri 71e2936f / kit 7677a891 |
| iltri_inv_x2 | sg13g2_inv_2 | typ | delay (ps) | A -> Y | - | rise | 86.85 | 79.17 | 1.0969 | iltri 71e2936f / kit 7677a891 |
| iltri_inv_x2 | sg13g2_inv_2 | typ | delay (ps) | A -> Y | - | fall | 81.73 | 74.83 | 1.0923 | iltri 71e2936f / kit 7677a891 |
| iltri_inv_x2 | sg13g2_inv_2 | typ | energy (fJ) | A -> Y | - | rise | 2.686 | 2.947 | 0.9114 | iltri 71e2936f / kit 7677a891 |
| iltri_inv_x2 | sg13g2_inv_2 | typ | energy (fJ) | A -> Y | - | fall | 2.661 | 2.638 | 1.0087 | iltri 71e2936f / kit 7677a891 |
| iltri_inv_x2 | sg13g2_inv_2 | slow | area (um2) | - | - | - | 9.6768 | 7.2576 | 1.3333 | iltri 4b8dc8dc / kit 1ac6a030 |
| iltri_inv_x2 | sg13g2_inv_2 | slow | delay (ps) | A -> Y | - | rise | 116.40 | 107.88 | 1.0789 | iltri 4b8dc8dc / kit 1ac6a030 |
| iltri_inv_x2 | sg13g2_inv_2 | slow | delay (ps) | A -> Y | - | fall | 111.38 | 102.95 | 1.0819 | iltri 4b8dc8dc / kit 1ac6a030 |
| iltri_inv_x2 | sg13g2_inv_2 | slow | energy (fJ) | A -> Y | - | rise | 2.284 | 2.375 | 0.9617 | iltri 4b8dc8dc / kit 1ac6a030 |
| iltri_inv_x2 | sg13g2_inv_2 | slow | energy (fJ) | A -> Y | - | fall | 2.284 | 2.159 | 1.0579 | iltri 4b8dc8dc / kit 1ac6a030 |
| iltri_inv_x4 | sg13g2_inv_4 | typ | area (um2) | - | - | - | 14.5152 | 10.8864 | 1.3333 | iltri 71e2936f / kit 7677a891 |
| iltri_inv_x4 | sg13g2_inv_4 | typ | delay (ps) | A -> Y | - | rise | 63.57 | 54.23 | 1.1722 | iltri 71e2936f / kit 7677a891 |
| iltri_inv_x4 | sg13g2_inv_4 | typ | delay (ps) | A -> Y | - | fall | 60.48 | 52.71 | 1.1475 | iltri 71e2936f / kit 7677a891 |
| iltri_inv_x4 | sg13g2_inv_4 | typ | energy (fJ) | A -> Y | - | rise | 4.997 | 5.735 | 0.8713 | iltri 71e2936f / kit 7677a891 |
| iltri_inv_x4 | sg13g2_inv_4 | typ | energy (fJ) | A -> Y | - | fall | 4.798 | 4.860 | 0.9872 | iltri 71e2936f / kit 7677a891 |
| iltri_inv_x4 | sg13g2_inv_4 | slow | area (um2) | - | - | - | 14.5152 | 10.8864 | 1.3333 | iltri 4b8dc8dc / kit 1ac6a030 |
| iltri_inv_x4 | sg13g2_inv_4 | slow | delay (ps) | A -> Y | - | rise | 85.74 | 75.02 | 1.1428 | iltri 4b8dc8dc / kit 1ac6a030 |
| iltri_inv_x4 | sg13g2_inv_4 | slow | delay (ps) | A -> Y | - | fall | 82.57 | 72.67 | 1.1362 | iltri 4b8dc8dc / kit 1ac6a030 |
| iltri_inv_x4 | sg13g2_inv_4 | slow | energy (fJ) | A -> Y | - | rise | 4.143 | 4.399 | 0.9418 | iltri 4b8dc8dc / kit 1ac6a030 |
| iltri_inv_x4 | sg13g2_inv_4 | slow | energy (fJ) | A -> Y | - | fall | 4.155 | 3.866 | 1.0749 | iltri 4b8dc8dc / kit 1ac6a030 |
| iltri_buf_x2 | sg13g2_buf_2 | typ | area (um2) | - | - | - | 12.0960 | 9.0720 | 1.3333 | iltri 71e2936f / kit 7677a891 |
| iltri_buf_x2 | sg13g2_buf_2 | typ | delay (ps) | A -> X | - | rise | 115.53 | 128.34 | 0.9002 | iltri 71e2936f / kit 7677a891 |
| iltri_buf_x2 | sg13g2_buf_2 | typ | delay (ps) | A -> X | - | fall | 116.22 | 128.05 | 0.9076 | iltri 71e2936f / kit 7677a891 |
| iltri_buf_x2 | sg13g2_buf_2 | typ | energy (fJ) | A -> X | - | rise | 8.802 | 9.809 | 0.8974 | iltri 71e2936f / kit 7677a891 |
| iltri_buf_x2 | sg13g2_buf_2 | typ | energy (fJ) | A -> X | - | fall | 8.693 | 9.618 | 0.9038 | iltri 71e2936f / kit 7677a891 |
| iltri_buf_x2 | sg13g2_buf_2 | slow | area (um2) | - | - | - | 12.0960 | 9.0720 | 1.3333 | iltri 4b8dc8dc / kit 1ac6a030 |
| iltri_buf_x2 | sg13g2_buf_2 | slow | delay (ps) | A -> X | - | rise | 166.96 | 182.04 | 0.9171 | iltri 4b8dc8dc / kit 1ac6a030 |
| iltri_buf_x2 | sg13g2_buf_2 | slow | delay (ps) | A -> X | - | fall | 167.68 | 180.48 | 0.9291 | iltri 4b8dc8dc / kit 1ac6a030 |
| iltri_buf_x2 | sg13g2_buf_2 | slow | energy (fJ) | A -> X | - | rise | 7.228 | 7.758 | 0.9316 | iltri 4b8dc8dc / kit 1ac6a030 |
| iltri_buf_x2 | sg13g2_buf_2 | slow | energy (fJ) | A -> X | - | fall | 7.115 | 7.679 | 0.9265 | iltri 4b8dc8dc / kit 1ac6a030 |
| iltri_buf_x4 | sg13g2_buf_4 | typ | area (um2) | - | - | - | 16.9344 | 14.5152 | 1.1667 | iltri 71e2936f / kit 7677a891 |
| iltri_buf_x4 | sg13g2_buf_4 | typ | delay (ps) | A -> X | - | rise | 121.62 | 131.14 | 0.9274 | iltri 71e2936f / kit 7677a891 |
| iltri_buf_x4 | sg13g2_buf_4 | typ | delay (ps) | A -> X | - | fall | 127.71 | 115.62 | 1.1046 | iltri 71e2936f / kit 7677a891 |
| iltri_buf_x4 | sg13g2_buf_4 | typ | energy (fJ) | A -> X | - | rise | 15.199 | 17.974 | 0.8456 | iltri 71e2936f / kit 7677a891 |
| iltri_buf_x4 | sg13g2_buf_4 | typ | energy (fJ) | A -> X | - | fall | 14.994 | 18.084 | 0.8291 | iltri 71e2936f / kit 7677a891 |
| iltri_buf_x4 | sg13g2_buf_4 | slow | area (um2) | - | - | - | 16.9344 | 14.5152 | 1.1667 | iltri 4b8dc8dc / kit 1ac6a030 |
| iltri_buf_x4 | sg13g2_buf_4 | slow | delay (ps) | A -> X | - | rise | 172.71 | 183.43 | 0.9415 | iltri 4b8dc8dc / kit 1ac6a030 |
| iltri_buf_x4 | sg13g2_buf_4 | slow | delay (ps) | A -> X | - | fall | 180.04 | 159.02 | 1.1321 | iltri 4b8dc8dc / kit 1ac6a030 |
| iltri_buf_x4 | sg13g2_buf_4 | slow | energy (fJ) | A -> X | - | rise | 12.349 | 14.049 | 0.8790 | iltri 4b8dc8dc / kit 1ac6a030 |
| iltri_buf_x4 | sg13g2_buf_4 | slow | energy (fJ) | A -> X | - | fall | 12.220 | 14.257 | 0.8572 | iltri 4b8dc8dc / kit 1ac6a030 |
