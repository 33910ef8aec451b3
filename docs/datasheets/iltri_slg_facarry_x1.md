# iltri_slg_facarry_x1

Iltri datasheet (Iltri specification, section 3.6), written by `python3 -m iltri.datasheet --commit`; do not edit. Every figure is read from the committed Liberty files named under "Run".

## Function

Dual-rail DR-SLG full-adder carry (Q = majority of A, B and carry in C), precharge PC active low, evaluate EV active high; XT/XF are the dynamic nodes for a PD-Hybrid completion detector.

State table, from the cell's functional vectors (Iltri specification, section 4.3); `hold`: the output keeps its previous value.

| AT | AF | BT | BF | CT | CF | PC | EV | QT | QF | XT | XF |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 1 | 1 |
| 0 | 1 | 0 | 1 | 0 | 1 | 1 | 0 | hold | hold | hold | hold |
| 0 | 1 | 0 | 1 | 0 | 1 | 1 | 1 | 0 | 1 | 1 | 0 |
| 0 | 1 | 0 | 1 | 1 | 0 | 1 | 0 | hold | hold | hold | hold |
| 0 | 0 | 0 | 0 | 0 | 0 | 1 | 0 | hold | hold | hold | hold |
| 0 | 0 | 0 | 0 | 0 | 0 | 1 | 1 | hold | hold | hold | hold |
| 0 | 1 | 0 | 0 | 0 | 0 | 1 | 1 | 0 | 0 | 1 | 1 |
| 0 | 1 | 0 | 1 | 0 | 0 | 1 | 1 | 0 | 0 | 1 | 1 |
| 0 | 1 | 0 | 1 | 1 | 0 | 1 | 1 | 0 | 1 | 1 | 0 |
| 0 | 1 | 1 | 0 | 0 | 1 | 1 | 0 | hold | hold | hold | hold |
| 0 | 0 | 0 | 1 | 0 | 0 | 1 | 1 | 0 | 0 | 1 | 1 |
| 0 | 0 | 0 | 1 | 1 | 0 | 1 | 1 | 0 | 0 | 1 | 1 |
| 0 | 1 | 1 | 0 | 0 | 1 | 1 | 1 | 0 | 1 | 1 | 0 |
| 0 | 1 | 1 | 0 | 1 | 0 | 1 | 0 | hold | hold | hold | hold |
| 0 | 0 | 0 | 0 | 0 | 1 | 1 | 1 | 0 | 0 | 1 | 1 |
| 0 | 1 | 0 | 0 | 0 | 1 | 1 | 1 | 0 | 0 | 1 | 1 |
| 0 | 1 | 1 | 0 | 1 | 0 | 1 | 1 | 1 | 0 | 0 | 1 |
| 1 | 0 | 0 | 1 | 0 | 1 | 1 | 0 | hold | hold | hold | hold |
| 0 | 1 | 1 | 0 | 0 | 0 | 1 | 1 | 0 | 0 | 1 | 1 |
| 1 | 0 | 0 | 1 | 0 | 1 | 1 | 1 | 0 | 1 | 1 | 0 |
| 1 | 0 | 0 | 1 | 1 | 0 | 1 | 0 | hold | hold | hold | hold |
| 0 | 0 | 0 | 1 | 0 | 1 | 1 | 1 | 0 | 0 | 1 | 1 |
| 1 | 0 | 0 | 1 | 1 | 0 | 1 | 1 | 1 | 0 | 0 | 1 |
| 1 | 0 | 1 | 0 | 0 | 1 | 1 | 0 | hold | hold | hold | hold |
| 0 | 0 | 0 | 0 | 1 | 0 | 1 | 1 | 0 | 0 | 1 | 1 |
| 1 | 0 | 0 | 0 | 1 | 0 | 1 | 1 | 0 | 0 | 1 | 1 |
| 1 | 0 | 1 | 0 | 0 | 1 | 1 | 1 | 1 | 0 | 0 | 1 |
| 1 | 0 | 1 | 0 | 1 | 0 | 1 | 0 | hold | hold | hold | hold |
| 1 | 0 | 0 | 0 | 0 | 0 | 1 | 1 | 0 | 0 | 1 | 1 |
| 1 | 0 | 1 | 0 | 0 | 0 | 1 | 1 | 0 | 0 | 1 | 1 |
| 1 | 0 | 1 | 0 | 1 | 0 | 1 | 1 | 1 | 0 | 0 | 1 |
| 0 | 0 | 1 | 0 | 0 | 0 | 1 | 1 | 0 | 0 | 1 | 1 |
| 0 | 0 | 1 | 0 | 1 | 0 | 1 | 1 | 0 | 0 | 1 | 1 |

## Layout

- Area (Liberty, typ and slow): 48.3840 um2
- prBoundary: 9.6 um x 5.04 um; LEF SIZE 9.6 BY 5.04
- Transistors (committed CDL): 27 (sg13_lv_nmos 19, sg13_lv_pmos 8)

![layout of iltri_slg_facarry_x1](../../build/datasheets/iltri_slg_facarry_x1.png)

Picture: `build/datasheets/iltri_slg_facarry_x1.png` (a build product, not committed), made by `python3 -m iltri.datasheet` from the built GDS (`python3 -m iltri.layout --png`).

## Pins

| pin | direction | LEF direction, use | capacitance typ (fF) | capacitance slow (fF) |
| --- | --- | --- | --- | --- |
| AT | input | input signal | 1.491 | 1.470 |
| AF | input | input signal | 1.530 | 1.511 |
| BT | input | input signal | 2.785 | 2.825 |
| BF | input | input signal | 3.008 | 2.935 |
| CT | input | input signal | 4.034 | 4.040 |
| CF | input | input signal | 4.939 | 4.938 |
| PC | input | input signal | 4.001 | 3.998 |
| EV | input | input signal | 1.586 | 1.572 |
| QT | output | output signal | - | - |
| QF | output | output signal | - | - |
| XT | output | output signal | - | - |
| XF | output | output signal | - | - |
| VDD | power | inout power | - | - |
| VSS | ground | inout ground | - | - |

## Timing at 0.0966 ns input transition and 0.0234 pF load

Bilinear interpolation in the Liberty tables at (0.0966 ns, 0.0234 pF), index points of the cell's own 7x7 tables (section 5). Delay 50 % to 50 %, transition 20 % to 80 %; `when`: the state of the other pins.

The dynamic nodes XT and XF are read at their stated detector load instead, the load their tables end at (their max_capacitance) and the other tables assume on them: typ XT 0.0106627 pF, XF 0.0102406 pF; slow XT 0.0105248 pF, XF 0.0100166 pF (Iltri specification, section 3.5).

| arc | when | output edge | delay typ (ps) | delay slow (ps) | transition typ (ps) | transition slow (ps) |
| --- | --- | --- | --- | --- | --- | --- |
| AT -> QT | !AF&!BT&BF&CT&!CF&PC&EV | rise | 474.02 | 774.10 | 167.78 | 266.62 |
| AT -> QT | !AF&BT&!BF&!CT&CF&PC&EV | rise | 446.91 | 725.33 | 159.71 | 252.43 |
| AT -> QT | !AF&BT&!BF&CT&!CF&PC&EV | rise | 486.70 | 794.13 | 185.80 | 299.20 |
| AF -> QT | !AT&BT&!BF&CT&!CF&PC&EV | rise | 488.44 | 797.07 | 180.51 | 289.20 |
| BT -> QT | !AT&AF&!BF&CT&!CF&PC&EV | rise | 472.14 | 761.48 | 175.63 | 278.82 |
| BT -> QT | AT&!AF&!BF&!CT&CF&PC&EV | rise | 433.79 | 698.93 | 159.69 | 252.31 |
| BT -> QT | AT&!AF&!BF&CT&!CF&PC&EV | rise | 470.59 | 758.60 | 181.22 | 288.94 |
| BF -> QT | AT&!AF&!BT&CT&!CF&PC&EV | rise | 464.47 | 751.85 | 167.85 | 266.30 |
| CT -> QT | !AT&AF&BT&!BF&!CF&PC&EV | rise | 448.37 | 679.80 | 174.40 | 274.74 |
| CT -> QT | AT&!AF&!BT&BF&!CF&PC&EV | rise | 433.53 | 692.12 | 166.02 | 264.10 |
| CT -> QT | AT&!AF&BT&!BF&!CF&PC&EV | rise | 451.84 | 678.07 | 176.16 | 277.76 |
| CF -> QT | AT&!AF&BT&!BF&!CT&PC&EV | rise | 423.16 | 678.26 | 159.73 | 253.03 |
| PC -> QT | !AT&AF&BT&!BF&CT&!CF&!EV | fall | 316.40 | 477.17 | 110.24 | 178.62 |
| PC -> QT | AT&!AF&!BT&BF&CT&!CF&!EV | fall | 307.37 | 463.36 | 109.37 | 177.22 |
| PC -> QT | AT&!AF&BT&!BF&!CT&CF&!EV | fall | 294.89 | 444.19 | 108.28 | 175.51 |
| PC -> QT | AT&!AF&BT&!BF&CT&!CF&!EV | fall | 316.58 | 477.46 | 110.22 | 178.64 |
| EV -> QT | !AT&AF&BT&!BF&CT&!CF&PC | rise | 492.90 | 808.00 | 181.27 | 292.38 |
| EV -> QT | AT&!AF&!BT&BF&CT&!CF&PC | rise | 477.54 | 780.93 | 167.77 | 266.86 |
| EV -> QT | AT&!AF&BT&!BF&!CT&CF&PC | rise | 451.43 | 734.10 | 159.67 | 252.39 |
| EV -> QT | AT&!AF&BT&!BF&CT&!CF&PC | rise | 491.72 | 806.85 | 186.28 | 302.60 |
| AT -> QF | !AF&!BT&BF&!CT&CF&PC&EV | rise | 486.96 | 793.34 | 180.26 | 288.53 |
| AF -> QF | !AT&!BT&BF&!CT&CF&PC&EV | rise | 485.31 | 790.68 | 185.71 | 298.66 |
| AF -> QF | !AT&!BT&BF&CT&!CF&PC&EV | rise | 445.37 | 721.62 | 159.50 | 251.88 |
| AF -> QF | !AT&BT&!BF&!CT&CF&PC&EV | rise | 472.55 | 770.46 | 167.56 | 266.08 |
| BT -> QF | !AT&AF&!BF&!CT&CF&PC&EV | rise | 463.81 | 749.62 | 167.66 | 265.64 |
| BF -> QF | !AT&AF&!BT&!CT&CF&PC&EV | rise | 467.26 | 751.50 | 180.52 | 287.38 |
| BF -> QF | !AT&AF&!BT&CT&!CF&PC&EV | rise | 431.63 | 694.03 | 159.50 | 251.81 |
| BF -> QF | AT&!AF&!BT&!CT&CF&PC&EV | rise | 468.72 | 754.28 | 174.97 | 277.53 |
| CT -> QF | !AT&AF&!BT&BF&!CF&PC&EV | rise | 418.51 | 668.47 | 159.50 | 252.48 |
| CF -> QF | !AT&AF&!BT&BF&!CT&PC&EV | rise | 451.50 | 677.05 | 176.54 | 277.23 |
| CF -> QF | !AT&AF&BT&!BF&!CT&PC&EV | rise | 431.98 | 688.64 | 165.78 | 263.27 |
| CF -> QF | AT&!AF&!BT&BF&!CT&PC&EV | rise | 447.16 | 677.16 | 174.27 | 274.12 |
| PC -> QF | !AT&AF&!BT&BF&!CT&CF&!EV | fall | 316.33 | 476.53 | 110.16 | 178.36 |
| PC -> QF | !AT&AF&!BT&BF&CT&!CF&!EV | fall | 294.58 | 443.18 | 108.21 | 175.28 |
| PC -> QF | !AT&AF&BT&!BF&!CT&CF&!EV | fall | 307.07 | 462.38 | 109.27 | 176.99 |
| PC -> QF | AT&!AF&!BT&BF&!CT&CF&!EV | fall | 316.12 | 476.24 | 110.15 | 178.42 |
| EV -> QF | !AT&AF&!BT&BF&!CT&CF&PC | rise | 490.30 | 803.33 | 186.16 | 302.16 |
| EV -> QF | !AT&AF&!BT&BF&CT&!CF&PC | rise | 449.86 | 730.26 | 159.47 | 251.84 |
| EV -> QF | !AT&AF&BT&!BF&!CT&CF&PC | rise | 476.02 | 777.17 | 167.55 | 266.10 |
| EV -> QF | AT&!AF&!BT&BF&!CT&CF&PC | rise | 491.46 | 804.46 | 180.98 | 291.66 |
| AT -> XT | !AF&!BT&BF&CT&!CF&PC&EV | fall | 253.18 | 401.61 | 253.24 | 424.94 |
| AT -> XT | !AF&BT&!BF&!CT&CF&PC&EV | fall | 243.89 | 385.95 | 234.01 | 390.91 |
| AT -> XT | !AF&BT&!BF&CT&!CF&PC&EV | fall | 245.86 | 388.38 | 273.14 | 456.12 |
| AF -> XT | !AT&BT&!BF&CT&!CF&PC&EV | fall | 253.55 | 402.20 | 267.37 | 446.62 |
| BT -> XT | !AT&AF&!BF&CT&!CF&PC&EV | fall | 244.20 | 382.50 | 261.10 | 430.78 |
| BT -> XT | AT&!AF&!BF&!CT&CF&PC&EV | fall | 230.79 | 359.63 | 235.00 | 390.94 |
| BT -> XT | AT&!AF&!BF&CT&!CF&PC&EV | fall | 232.92 | 362.17 | 270.46 | 446.76 |
| BF -> XT | AT&!AF&!BT&CT&!CF&PC&EV | fall | 243.42 | 381.17 | 254.58 | 423.62 |
| CT -> XT | !AT&AF&BT&!BF&!CF&PC&EV | fall | 224.25 | 311.93 | 257.67 | 408.01 |
| CT -> XT | AT&!AF&!BT&BF&!CF&PC&EV | fall | 220.30 | 334.14 | 245.25 | 407.34 |
| CT -> XT | AT&!AF&BT&!BF&!CF&PC&EV | fall | 225.75 | 306.86 | 259.16 | 407.38 |
| CF -> XT | AT&!AF&BT&!BF&!CT&PC&EV | fall | 220.27 | 338.16 | 236.11 | 391.75 |
| PC -> XT | !AT&AF&BT&!BF&CT&!CF&!EV | rise | 173.65 | 242.99 | 167.81 | 251.28 |
| PC -> XT | AT&!AF&!BT&BF&CT&!CF&!EV | rise | 166.30 | 231.92 | 161.92 | 241.73 |
| PC -> XT | AT&!AF&BT&!BF&!CT&CF&!EV | rise | 155.93 | 216.24 | 153.99 | 228.62 |
| PC -> XT | AT&!AF&BT&!BF&CT&!CF&!EV | rise | 173.86 | 243.32 | 167.84 | 251.33 |
| EV -> XT | !AT&AF&BT&!BF&CT&!CF&PC | fall | 257.11 | 409.14 | 267.92 | 450.75 |
| EV -> XT | AT&!AF&!BT&BF&CT&!CF&PC | fall | 256.76 | 408.51 | 252.78 | 424.83 |
| EV -> XT | AT&!AF&BT&!BF&!CT&CF&PC | fall | 248.49 | 394.85 | 233.45 | 390.71 |
| EV -> XT | AT&!AF&BT&!BF&CT&!CF&PC | fall | 250.47 | 397.42 | 273.13 | 459.72 |
| AT -> XF | !AF&!BT&BF&!CT&CF&PC&EV | fall | 252.36 | 399.39 | 266.42 | 444.14 |
| AF -> XF | !AT&!BT&BF&!CT&CF&PC&EV | fall | 244.69 | 385.71 | 272.30 | 453.88 |
| AF -> XF | !AT&!BT&BF&CT&!CF&PC&EV | fall | 242.72 | 383.29 | 233.07 | 388.46 |
| AF -> XF | !AT&BT&!BF&!CT&CF&PC&EV | fall | 252.05 | 398.90 | 252.28 | 422.50 |
| BT -> XF | !AT&AF&!BF&!CT&CF&PC&EV | fall | 243.04 | 379.92 | 253.67 | 421.23 |
| BF -> XF | !AT&AF&!BT&!CT&CF&PC&EV | fall | 231.15 | 358.16 | 268.35 | 442.14 |
| BF -> XF | !AT&AF&!BT&CT&!CF&PC&EV | fall | 229.02 | 355.79 | 234.04 | 388.48 |
| BF -> XF | AT&!AF&!BT&!CT&CF&PC&EV | fall | 241.98 | 377.94 | 259.21 | 426.59 |
| CT -> XF | !AT&AF&!BT&BF&!CF&PC&EV | fall | 216.02 | 329.36 | 235.14 | 389.19 |
| CF -> XF | !AT&AF&!BT&BF&!CT&PC&EV | fall | 224.52 | 306.81 | 259.77 | 405.59 |
| CF -> XF | !AT&AF&BT&!BF&!CT&PC&EV | fall | 219.20 | 331.83 | 244.26 | 404.76 |
| CF -> XF | AT&!AF&!BT&BF&!CT&PC&EV | fall | 223.10 | 310.35 | 257.01 | 405.69 |
| PC -> XF | !AT&AF&!BT&BF&!CT&CF&!EV | rise | 173.78 | 242.95 | 167.28 | 249.90 |
| PC -> XF | !AT&AF&!BT&BF&CT&!CF&!EV | rise | 155.82 | 215.82 | 153.38 | 227.08 |
| PC -> XF | !AT&AF&BT&!BF&!CT&CF&!EV | rise | 166.21 | 231.49 | 161.33 | 240.22 |
| PC -> XF | AT&!AF&!BT&BF&!CT&CF&!EV | rise | 173.57 | 242.60 | 167.23 | 249.84 |
| EV -> XF | !AT&AF&!BT&BF&!CT&CF&PC | fall | 249.23 | 394.64 | 272.28 | 457.47 |
| EV -> XF | !AT&AF&!BT&BF&CT&!CF&PC | fall | 247.24 | 392.08 | 232.51 | 388.24 |
| EV -> XF | !AT&AF&BT&!BF&!CT&CF&PC | fall | 255.57 | 405.81 | 251.82 | 422.38 |
| EV -> XF | AT&!AF&!BT&BF&!CT&CF&PC | fall | 256.00 | 406.59 | 266.96 | 448.27 |

- Slowest arc, typ: 492.90 ps, EV -> QT rise when !AT&AF&BT&!BF&CT&!CF&PC
- Slowest arc, slow: 808.00 ps, EV -> QT rise when !AT&AF&BT&!BF&CT&!CF&PC

## Internal energy

Internal energy per transition (the Liberty's internal_power tables, pJ shown as fJ; its definition is in the Liberty header), at the same point; one entry per switching event, on the output that carries it.

| arc | when | output edge | energy typ (fJ) | energy slow (fJ) |
| --- | --- | --- | --- | --- |
| AT -> QT | !AF&!BT&BF&CT&!CF&PC&EV | rise | 23.487 | 19.298 |
| AT -> QT | !AF&BT&!BF&!CT&CF&PC&EV | rise | 20.752 | 17.065 |
| AT -> QT | !AF&BT&!BF&CT&!CF&PC&EV | rise | 25.301 | 20.656 |
| AF -> QT | !AT&BT&!BF&CT&!CF&PC&EV | rise | 25.225 | 20.589 |
| BT -> QT | !AT&AF&!BF&CT&!CF&PC&EV | rise | 22.843 | 18.650 |
| BT -> QT | AT&!AF&!BF&!CT&CF&PC&EV | rise | 19.322 | 15.972 |
| BT -> QT | AT&!AF&!BF&CT&!CF&PC&EV | rise | 22.972 | 18.710 |
| BF -> QT | AT&!AF&!BT&CT&!CF&PC&EV | rise | 22.226 | 18.307 |
| CT -> QT | !AT&AF&BT&!BF&!CF&PC&EV | rise | 19.142 | 14.683 |
| CT -> QT | AT&!AF&!BT&BF&!CF&PC&EV | rise | 17.381 | 15.125 |
| CT -> QT | AT&!AF&BT&!BF&!CF&PC&EV | rise | 19.576 | 14.729 |
| CF -> QT | AT&!AF&BT&!BF&!CT&PC&EV | rise | 16.927 | 15.034 |
| PC -> QT | !AT&AF&BT&!BF&CT&!CF&!EV | fall | 13.376 | 11.133 |
| PC -> QT | AT&!AF&!BT&BF&CT&!CF&!EV | fall | 12.695 | 10.543 |
| PC -> QT | AT&!AF&BT&!BF&!CT&CF&!EV | fall | 11.934 | 9.874 |
| PC -> QT | AT&!AF&BT&!BF&CT&!CF&!EV | fall | 13.378 | 11.134 |
| EV -> QT | !AT&AF&BT&!BF&CT&!CF&PC | rise | 26.884 | 21.927 |
| EV -> QT | AT&!AF&!BT&BF&CT&!CF&PC | rise | 25.018 | 20.429 |
| EV -> QT | AT&!AF&BT&!BF&!CT&CF&PC | rise | 22.357 | 18.265 |
| EV -> QT | AT&!AF&BT&!BF&CT&!CF&PC | rise | 26.957 | 22.032 |
| AT -> QF | !AF&!BT&BF&!CT&CF&PC&EV | rise | 25.686 | 20.999 |
| AF -> QF | !AT&!BT&BF&!CT&CF&PC&EV | rise | 25.699 | 21.004 |
| AF -> QF | !AT&!BT&BF&CT&!CF&PC&EV | rise | 21.132 | 17.402 |
| AF -> QF | !AT&BT&!BF&!CT&CF&PC&EV | rise | 23.859 | 19.635 |
| BT -> QF | !AT&AF&!BF&!CT&CF&PC&EV | rise | 22.687 | 18.717 |
| BF -> QF | !AT&AF&!BT&!CT&CF&PC&EV | rise | 23.295 | 18.983 |
| BF -> QF | !AT&AF&!BT&CT&!CF&PC&EV | rise | 19.686 | 16.280 |
| BF -> QF | AT&!AF&!BT&!CT&CF&PC&EV | rise | 23.171 | 18.926 |
| CT -> QF | !AT&AF&!BT&BF&!CF&PC&EV | rise | 17.053 | 15.130 |
| CF -> QF | !AT&AF&!BT&BF&!CT&PC&EV | rise | 20.286 | 15.360 |
| CF -> QF | !AT&AF&BT&!BF&!CT&PC&EV | rise | 18.078 | 15.736 |
| CF -> QF | AT&!AF&!BT&BF&!CT&PC&EV | rise | 19.857 | 15.316 |
| PC -> QF | !AT&AF&!BT&BF&!CT&CF&!EV | fall | 13.448 | 11.203 |
| PC -> QF | !AT&AF&!BT&BF&CT&!CF&!EV | fall | 12.002 | 9.940 |
| PC -> QF | !AT&AF&BT&!BF&!CT&CF&!EV | fall | 12.763 | 10.609 |
| PC -> QF | AT&!AF&!BT&BF&!CT&CF&!EV | fall | 13.448 | 11.202 |
| EV -> QF | !AT&AF&!BT&BF&!CT&CF&PC | rise | 27.387 | 22.416 |
| EV -> QF | !AT&AF&!BT&BF&CT&!CF&PC | rise | 22.773 | 18.634 |
| EV -> QF | !AT&AF&BT&!BF&!CT&CF&PC | rise | 25.436 | 20.799 |
| EV -> QF | AT&!AF&!BT&BF&!CT&CF&PC | rise | 27.312 | 22.306 |

## Full keeper: delay cost

EV to the rising output on the cell's extracted netlist, as drawn and with the keeper's output-gated devices taken out (X1, X16, X3, X9), ideal sources, EV transition 0.0966 ns, 0.0234 pF on each output, XT and XF each loaded by the stated load of the completion detector's input on it (liberty.detector_load); the slowest valid code (A B ... as bits). Made by `python3 -m iltri.keeper` (build/reports/keeper.json).

| corner | XT / XF load (fF) | with the keeper (ps) | without (ps) | delay cost (%) |
| --- | --- | --- | --- | --- |
| typ | 10.663 / 10.241 | 456.99 (code 011) | 379.99 (code 000) | +20.3 |
| slow | 10.525 / 10.017 | 738.19 (code 011) | 617.00 (code 000) | +19.6 |

## Leakage

| state (when) | leakage typ (pW) | leakage slow (pW) |
| --- | --- | --- |
| !AT&AF&!BT&BF&!CT&CF&PC&EV | 395.17 | 1396.72 |
| !AT&AF&!BT&BF&!CT&CF&!PC&!EV | 235.79 | 1106.97 |
| !AT&AF&!BT&BF&CT&!CF&PC&EV | 362.04 | 1481.36 |
| !AT&AF&!BT&BF&CT&!CF&!PC&!EV | 235.79 | 1106.97 |
| !AT&AF&BT&!BF&!CT&CF&PC&EV | 387.16 | 1497.76 |
| !AT&AF&BT&!BF&!CT&CF&!PC&!EV | 235.71 | 1106.89 |
| !AT&AF&BT&!BF&CT&!CF&PC&EV | 395.17 | 1396.73 |
| !AT&AF&BT&!BF&CT&!CF&!PC&!EV | 235.71 | 1106.89 |
| AT&!AF&!BT&BF&!CT&CF&PC&EV | 395.17 | 1396.73 |
| AT&!AF&!BT&BF&!CT&CF&!PC&!EV | 235.71 | 1106.89 |
| AT&!AF&!BT&BF&CT&!CF&PC&EV | 387.16 | 1497.76 |
| AT&!AF&!BT&BF&CT&!CF&!PC&!EV | 235.71 | 1106.89 |
| AT&!AF&BT&!BF&!CT&CF&PC&EV | 362.04 | 1481.36 |
| AT&!AF&BT&!BF&!CT&CF&!PC&!EV | 235.79 | 1106.97 |
| AT&!AF&BT&!BF&CT&!CF&PC&EV | 395.17 | 1396.72 |
| AT&!AF&BT&!BF&CT&!CF&!PC&!EV | 235.79 | 1106.97 |
| mean (cell_leakage_power) | 310.32 | 1275.04 |

## Run

- Command: `python3 -m iltri.datasheet --commit`
- Figures read at 0.0966 ns and 0.0234 pF from: typ: `lib/iltri_typ_1p20V_25C.lib` (library iltri_typ_1p20V_25C); slow: `lib/iltri_slow_1p08V_125C.lib` (library iltri_slow_1p08V_125C)
- Made from these files (SHA-256, first 16 hex digits):

| file | sha256 |
| --- | --- |
| `cells/iltri_slg_facarry_x1/iltri_slg_facarry_x1.py` | 56b8c488025a2f76 |
| `cells/iltri_slg_facarry_x1/iltri_slg_facarry_x1.stick` | ad482739451ea3a5 |
| `cells/iltri_slg_facarry_x1/iltri_slg_facarry_x1.cdl` | fde42223d790d13f |
| `cells/iltri_slg_facarry_x1/iltri_slg_facarry_x1.lef` | 23cf93de278f5056 |
| `lib/iltri_typ_1p20V_25C.lib` | 798a4c9cbfa0de9c |
| `lib/iltri_slow_1p08V_125C.lib` | ab75b02af59ba11e |

- What the Liberty files record of the run that made them:
  - typ: regenerate with: python3 -m iltri.char --commit
  - typ: Netlist: iltri_slg_facarry_x1: extracted netlist (Magic, C only, RC corner nom), pre_layout=0.
  - typ: generation date: not recorded in the Liberty file
  - slow: regenerate with: python3 -m iltri.char --commit
  - slow: Netlist: iltri_slg_facarry_x1: extracted netlist (Magic, C only, RC corner max), pre_layout=0.
  - slow: generation date: not recorded in the Liberty file
