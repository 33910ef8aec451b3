# Iltri against the kit's standard cells

Figures reported against the kit (Iltri specification, section 8), written by `python3 -m iltri.kitcmp --commit`; do not edit. Ratios Iltri/kit at the second index point of each axis of the cell's own tables: 0.0966 ns input transition and 0.0234 pF load times the cell's drive (the column `load`), an index point of both cells' tables (the kit scales a cell's loads by its drive as Iltri does), so that figures compare point by point; delay 50 % to 50 %, internal energy per output edge.

## Mapping

| Iltri cell | kit cell | pins (Iltri: kit) | built |
| --- | --- | --- | --- |
| iltri_inv_x1 | sg13g2_inv_1 | A: A, Y: Y | yes |
| iltri_inv_x2 | sg13g2_inv_2 | A: A, Y: Y | yes |
| iltri_inv_x4 | sg13g2_inv_4 | A: A, Y: Y | yes |
| iltri_buf_x2 | sg13g2_buf_2 | A: A, X: X | yes |
| iltri_buf_x4 | sg13g2_buf_4 | A: A, X: X | yes |
| iltri_cd_x1 | sg13g2_nand2_1 | XT: A, XF: B, S: Y | yes |

## Runs

| corner | side | file | library | sha256 | date, revision |
| --- | --- | --- | --- | --- | --- |
| typ | Iltri | `lib/iltri_typ_1p20V_25C.lib` | iltri_typ_1p20V_25C | 798a4c9cbfa0de9c | not recorded in the file |
| typ | kit | `$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib` | sg13g2_stdcell_typ_1p20V_25C | 7677a8918689f452 | $Date: Tue Nov  4 21:19:14 2025 $, $Revision: 0.1.4 $ |
| slow | Iltri | `lib/iltri_slow_1p08V_125C.lib` | iltri_slow_1p08V_125C | ab75b02af59ba11e | not recorded in the file |
| slow | kit | `$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_slow_1p08V_125C.lib` | sg13g2_stdcell_slow_1p08V_125C | 1ac6a0301184b3a8 | $Date: Tue Nov  4 18:39:49 2025 $, $Revision: 0.1.4 $ |

## Ratios

| Iltri cell | kit cell | corner | load (pF) | quantity | arc | when | output edge | Iltri | kit | Iltri/kit | run |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| iltri_cd_x1 | sg13g2_nand2_1 | typ | 0.0234 | area (um2) | - | - | - | 9.6768 | 7.2576 | 1.3333 | iltri 798a4c9c / kit 7677a891 |
| iltri_cd_x1 | sg13g2_nand2_1 | typ | 0.0234 | delay (ps) | XT -> S | XF | rise | 161.97 | 129.51 | 1.2506 | iltri 798a4c9c / kit 7677a891 |
| iltri_cd_x1 | sg13g2_nand2_1 | typ | 0.0234 | delay (ps) | XT -> S | XF | fall | 247.88 | 165.60 | 1.4968 | iltri 798a4c9c / kit 7677a891 |
| iltri_cd_x1 | sg13g2_nand2_1 | typ | 0.0234 | delay (ps) | XF -> S | XT | rise | 164.43 | 133.47 | 1.2319 | iltri 798a4c9c / kit 7677a891 |
| iltri_cd_x1 | sg13g2_nand2_1 | typ | 0.0234 | delay (ps) | XF -> S | XT | fall | 246.60 | 165.06 | 1.4940 | iltri 798a4c9c / kit 7677a891 |
| iltri_cd_x1 | sg13g2_nand2_1 | typ | 0.0234 | energy (fJ) | XT -> S | XF | rise | 1.361 | 1.880 | 0.7241 | iltri 798a4c9c / kit 7677a891 |
| iltri_cd_x1 | sg13g2_nand2_1 | typ | 0.0234 | energy (fJ) | XT -> S | XF | fall | 1.628 | 2.532 | 0.6429 | iltri 798a4c9c / kit 7677a891 |
| iltri_cd_x1 | sg13g2_nand2_1 | typ | 0.0234 | energy (fJ) | XF -> S | XT | rise | 1.334 | 1.929 | 0.6915 | iltri 798a4c9c / kit 7677a891 |
| iltri_cd_x1 | sg13g2_nand2_1 | typ | 0.0234 | energy (fJ) | XF -> S | XT | fall | 2.391 | 4.193 | 0.5701 | iltri 798a4c9c / kit 7677a891 |
| iltri_cd_x1 | sg13g2_nand2_1 | slow | 0.0234 | area (um2) | - | - | - | 9.6768 | 7.2576 | 1.3333 | iltri ab75b02a / kit 1ac6a030 |
| iltri_cd_x1 | sg13g2_nand2_1 | slow | 0.0234 | delay (ps) | XT -> S | XF | rise | 226.56 | 175.26 | 1.2927 | iltri ab75b02a / kit 1ac6a030 |
| iltri_cd_x1 | sg13g2_nand2_1 | slow | 0.0234 | delay (ps) | XT -> S | XF | fall | 385.84 | 240.95 | 1.6014 | iltri ab75b02a / kit 1ac6a030 |
| iltri_cd_x1 | sg13g2_nand2_1 | slow | 0.0234 | delay (ps) | XF -> S | XT | rise | 230.05 | 180.67 | 1.2733 | iltri ab75b02a / kit 1ac6a030 |
| iltri_cd_x1 | sg13g2_nand2_1 | slow | 0.0234 | delay (ps) | XF -> S | XT | fall | 389.86 | 245.99 | 1.5849 | iltri ab75b02a / kit 1ac6a030 |
| iltri_cd_x1 | sg13g2_nand2_1 | slow | 0.0234 | energy (fJ) | XT -> S | XF | rise | 1.162 | 1.587 | 0.7323 | iltri ab75b02a / kit 1ac6a030 |
| iltri_cd_x1 | sg13g2_nand2_1 | slow | 0.0234 | energy (fJ) | XT -> S | XF | fall | 1.408 | 2.114 | 0.6662 | iltri ab75b02a / kit 1ac6a030 |
| iltri_cd_x1 | sg13g2_nand2_1 | slow | 0.0234 | energy (fJ) | XF -> S | XT | rise | 1.152 | 1.652 | 0.6973 | iltri ab75b02a / kit 1ac6a030 |
| iltri_cd_x1 | sg13g2_nand2_1 | slow | 0.0234 | energy (fJ) | XF -> S | XT | fall | 1.969 | 3.349 | 0.5880 | iltri ab75b02a / kit 1ac6a030 |
| iltri_inv_x1 | sg13g2_inv_1 | typ | 0.0234 | area (um2) | - | - | - | 7.2576 | 5.4432 | 1.3333 | iltri 798a4c9c / kit 7677a891 |
| iltri_inv_x1 | sg13g2_inv_1 | typ | 0.0234 | delay (ps) | A -> Y | - | rise | 125.07 | 127.38 | 0.9819 | iltri 798a4c9c / kit 7677a891 |
| iltri_inv_x1 | sg13g2_inv_1 | typ | 0.0234 | delay (ps) | A -> Y | - | fall | 115.68 | 117.85 | 0.9816 | iltri 798a4c9c / kit 7677a891 |
| iltri_inv_x1 | sg13g2_inv_1 | typ | 0.0234 | energy (fJ) | A -> Y | - | rise | 1.662 | 1.711 | 0.9717 | iltri 798a4c9c / kit 7677a891 |
| iltri_inv_x1 | sg13g2_inv_1 | typ | 0.0234 | energy (fJ) | A -> Y | - | fall | 1.700 | 1.753 | 0.9697 | iltri 798a4c9c / kit 7677a891 |
| iltri_inv_x1 | sg13g2_inv_1 | slow | 0.0234 | area (um2) | - | - | - | 7.2576 | 5.4432 | 1.3333 | iltri ab75b02a / kit 1ac6a030 |
| iltri_inv_x1 | sg13g2_inv_1 | slow | 0.0234 | delay (ps) | A -> Y | - | rise | 171.32 | 172.19 | 0.9949 | iltri ab75b02a / kit 1ac6a030 |
| iltri_inv_x1 | sg13g2_inv_1 | slow | 0.0234 | delay (ps) | A -> Y | - | fall | 161.02 | 162.22 | 0.9926 | iltri ab75b02a / kit 1ac6a030 |
| iltri_inv_x1 | sg13g2_inv_1 | slow | 0.0234 | energy (fJ) | A -> Y | - | rise | 1.440 | 1.470 | 0.9791 | iltri ab75b02a / kit 1ac6a030 |
| iltri_inv_x1 | sg13g2_inv_1 | slow | 0.0234 | energy (fJ) | A -> Y | - | fall | 1.473 | 1.503 | 0.9801 | iltri ab75b02a / kit 1ac6a030 |
| iltri_inv_x2 | sg13g2_inv_2 | typ | 0.0468 | area (um2) | - | - | - | 9.6768 | 7.2576 | 1.3333 | iltri 798a4c9c / kit 7677a891 |
| iltri_inv_x2 | sg13g2_inv_2 | typ | 0.0468 | delay (ps) | A -> Y | - | rise | 124.27 | 126.72 | 0.9807 | iltri 798a4c9c / kit 7677a891 |
| iltri_inv_x2 | sg13g2_inv_2 | typ | 0.0468 | delay (ps) | A -> Y | - | fall | 115.00 | 117.25 | 0.9808 | iltri 798a4c9c / kit 7677a891 |
| iltri_inv_x2 | sg13g2_inv_2 | typ | 0.0468 | energy (fJ) | A -> Y | - | rise | 2.844 | 3.142 | 0.9051 | iltri 798a4c9c / kit 7677a891 |
| iltri_inv_x2 | sg13g2_inv_2 | typ | 0.0468 | energy (fJ) | A -> Y | - | fall | 2.837 | 2.960 | 0.9585 | iltri 798a4c9c / kit 7677a891 |
| iltri_inv_x2 | sg13g2_inv_2 | slow | 0.0468 | area (um2) | - | - | - | 9.6768 | 7.2576 | 1.3333 | iltri ab75b02a / kit 1ac6a030 |
| iltri_inv_x2 | sg13g2_inv_2 | slow | 0.0468 | delay (ps) | A -> Y | - | rise | 169.75 | 171.02 | 0.9926 | iltri ab75b02a / kit 1ac6a030 |
| iltri_inv_x2 | sg13g2_inv_2 | slow | 0.0468 | delay (ps) | A -> Y | - | fall | 159.38 | 161.13 | 0.9892 | iltri ab75b02a / kit 1ac6a030 |
| iltri_inv_x2 | sg13g2_inv_2 | slow | 0.0468 | energy (fJ) | A -> Y | - | rise | 2.436 | 2.702 | 0.9017 | iltri ab75b02a / kit 1ac6a030 |
| iltri_inv_x2 | sg13g2_inv_2 | slow | 0.0468 | energy (fJ) | A -> Y | - | fall | 2.431 | 2.536 | 0.9586 | iltri ab75b02a / kit 1ac6a030 |
| iltri_inv_x4 | sg13g2_inv_4 | typ | 0.0936 | area (um2) | - | - | - | 14.5152 | 10.8864 | 1.3333 | iltri 798a4c9c / kit 7677a891 |
| iltri_inv_x4 | sg13g2_inv_4 | typ | 0.0936 | delay (ps) | A -> Y | - | rise | 124.32 | 126.82 | 0.9803 | iltri 798a4c9c / kit 7677a891 |
| iltri_inv_x4 | sg13g2_inv_4 | typ | 0.0936 | delay (ps) | A -> Y | - | fall | 114.80 | 117.68 | 0.9755 | iltri 798a4c9c / kit 7677a891 |
| iltri_inv_x4 | sg13g2_inv_4 | typ | 0.0936 | energy (fJ) | A -> Y | - | rise | 5.505 | 6.320 | 0.8711 | iltri 798a4c9c / kit 7677a891 |
| iltri_inv_x4 | sg13g2_inv_4 | typ | 0.0936 | energy (fJ) | A -> Y | - | fall | 5.543 | 5.862 | 0.9456 | iltri 798a4c9c / kit 7677a891 |
| iltri_inv_x4 | sg13g2_inv_4 | slow | 0.0936 | area (um2) | - | - | - | 14.5152 | 10.8864 | 1.3333 | iltri ab75b02a / kit 1ac6a030 |
| iltri_inv_x4 | sg13g2_inv_4 | slow | 0.0936 | delay (ps) | A -> Y | - | rise | 169.68 | 171.10 | 0.9917 | iltri ab75b02a / kit 1ac6a030 |
| iltri_inv_x4 | sg13g2_inv_4 | slow | 0.0936 | delay (ps) | A -> Y | - | fall | 158.67 | 161.59 | 0.9819 | iltri ab75b02a / kit 1ac6a030 |
| iltri_inv_x4 | sg13g2_inv_4 | slow | 0.0936 | energy (fJ) | A -> Y | - | rise | 4.704 | 5.309 | 0.8862 | iltri ab75b02a / kit 1ac6a030 |
| iltri_inv_x4 | sg13g2_inv_4 | slow | 0.0936 | energy (fJ) | A -> Y | - | fall | 4.749 | 5.016 | 0.9467 | iltri ab75b02a / kit 1ac6a030 |
| iltri_buf_x2 | sg13g2_buf_2 | typ | 0.0468 | area (um2) | - | - | - | 12.0960 | 9.0720 | 1.3333 | iltri 798a4c9c / kit 7677a891 |
| iltri_buf_x2 | sg13g2_buf_2 | typ | 0.0468 | delay (ps) | A -> X | - | rise | 147.91 | 164.72 | 0.8979 | iltri 798a4c9c / kit 7677a891 |
| iltri_buf_x2 | sg13g2_buf_2 | typ | 0.0468 | delay (ps) | A -> X | - | fall | 142.70 | 160.15 | 0.8911 | iltri 798a4c9c / kit 7677a891 |
| iltri_buf_x2 | sg13g2_buf_2 | typ | 0.0468 | energy (fJ) | A -> X | - | rise | 8.985 | 10.184 | 0.8822 | iltri 798a4c9c / kit 7677a891 |
| iltri_buf_x2 | sg13g2_buf_2 | typ | 0.0468 | energy (fJ) | A -> X | - | fall | 8.867 | 10.048 | 0.8825 | iltri 798a4c9c / kit 7677a891 |
| iltri_buf_x2 | sg13g2_buf_2 | slow | 0.0468 | area (um2) | - | - | - | 12.0960 | 9.0720 | 1.3333 | iltri ab75b02a / kit 1ac6a030 |
| iltri_buf_x2 | sg13g2_buf_2 | slow | 0.0468 | delay (ps) | A -> X | - | rise | 217.81 | 238.02 | 0.9151 | iltri ab75b02a / kit 1ac6a030 |
| iltri_buf_x2 | sg13g2_buf_2 | slow | 0.0468 | delay (ps) | A -> X | - | fall | 211.59 | 231.66 | 0.9134 | iltri ab75b02a / kit 1ac6a030 |
| iltri_buf_x2 | sg13g2_buf_2 | slow | 0.0468 | energy (fJ) | A -> X | - | rise | 7.369 | 8.082 | 0.9118 | iltri ab75b02a / kit 1ac6a030 |
| iltri_buf_x2 | sg13g2_buf_2 | slow | 0.0468 | energy (fJ) | A -> X | - | fall | 7.244 | 8.125 | 0.8916 | iltri ab75b02a / kit 1ac6a030 |
| iltri_buf_x4 | sg13g2_buf_4 | typ | 0.0936 | area (um2) | - | - | - | 16.9344 | 14.5152 | 1.1667 | iltri 798a4c9c / kit 7677a891 |
| iltri_buf_x4 | sg13g2_buf_4 | typ | 0.0936 | delay (ps) | A -> X | - | rise | 171.71 | 189.35 | 0.9068 | iltri 798a4c9c / kit 7677a891 |
| iltri_buf_x4 | sg13g2_buf_4 | typ | 0.0936 | delay (ps) | A -> X | - | fall | 171.75 | 165.06 | 1.0406 | iltri 798a4c9c / kit 7677a891 |
| iltri_buf_x4 | sg13g2_buf_4 | typ | 0.0936 | energy (fJ) | A -> X | - | rise | 15.890 | 18.911 | 0.8403 | iltri 798a4c9c / kit 7677a891 |
| iltri_buf_x4 | sg13g2_buf_4 | typ | 0.0936 | energy (fJ) | A -> X | - | fall | 15.753 | 19.366 | 0.8134 | iltri 798a4c9c / kit 7677a891 |
| iltri_buf_x4 | sg13g2_buf_4 | slow | 0.0936 | area (um2) | - | - | - | 16.9344 | 14.5152 | 1.1667 | iltri ab75b02a / kit 1ac6a030 |
| iltri_buf_x4 | sg13g2_buf_4 | slow | 0.0936 | delay (ps) | A -> X | - | rise | 251.19 | 272.79 | 0.9208 | iltri ab75b02a / kit 1ac6a030 |
| iltri_buf_x4 | sg13g2_buf_4 | slow | 0.0936 | delay (ps) | A -> X | - | fall | 251.64 | 237.76 | 1.0584 | iltri ab75b02a / kit 1ac6a030 |
| iltri_buf_x4 | sg13g2_buf_4 | slow | 0.0936 | energy (fJ) | A -> X | - | rise | 12.931 | 15.025 | 0.8607 | iltri ab75b02a / kit 1ac6a030 |
| iltri_buf_x4 | sg13g2_buf_4 | slow | 0.0936 | energy (fJ) | A -> X | - | fall | 12.815 | 15.646 | 0.8190 | iltri ab75b02a / kit 1ac6a030 |
