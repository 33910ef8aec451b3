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

The dynamic nodes XT and XF are read at their stated detector load instead, the load their tables end at (their max_capacitance) and the other tables assume on them: typ XT 0.00213253 pF, XF 0.00204811 pF; slow XT 0.00210496 pF, XF 0.00200332 pF (Iltri specification, section 3.5).

| arc | when | output edge | delay typ (ps) | delay slow (ps) | transition typ (ps) | transition slow (ps) |
| --- | --- | --- | --- | --- | --- | --- |
| AT -> QT | !AF&!BT&BF&CT&!CF&PC&EV | rise | 360.25 | 582.86 | 146.26 | 231.34 |
| AT -> QT | !AF&BT&!BF&!CT&CF&PC&EV | rise | 330.71 | 529.99 | 138.87 | 218.28 |
| AT -> QT | !AF&BT&!BF&CT&!CF&PC&EV | rise | 375.95 | 608.08 | 164.09 | 263.70 |
| AF -> QT | !AT&BT&!BF&CT&!CF&PC&EV | rise | 376.98 | 609.65 | 158.97 | 253.77 |
| BT -> QT | !AT&AF&!BF&CT&!CF&PC&EV | rise | 360.19 | 573.29 | 154.55 | 244.31 |
| BT -> QT | AT&!AF&!BF&!CT&CF&PC&EV | rise | 317.46 | 503.63 | 138.92 | 218.27 |
| BT -> QT | AT&!AF&!BF&CT&!CF&PC&EV | rise | 359.35 | 571.63 | 159.61 | 253.42 |
| BF -> QT | AT&!AF&!BT&CT&!CF&PC&EV | rise | 350.61 | 560.52 | 146.48 | 231.10 |
| CT -> QT | !AT&AF&BT&!BF&!CF&PC&EV | rise | 335.56 | 490.72 | 153.78 | 239.17 |
| CT -> QT | AT&!AF&!BT&BF&!CF&PC&EV | rise | 318.88 | 499.22 | 145.02 | 229.51 |
| CT -> QT | AT&!AF&BT&!BF&!CF&PC&EV | rise | 339.51 | 489.97 | 155.53 | 241.37 |
| CF -> QT | AT&!AF&BT&!BF&!CT&PC&EV | rise | 306.52 | 481.83 | 138.84 | 219.35 |
| PC -> QT | !AT&AF&BT&!BF&CT&!CF&!EV | fall | 252.64 | 377.50 | 99.98 | 163.65 |
| PC -> QT | AT&!AF&!BT&BF&CT&!CF&!EV | fall | 243.57 | 363.83 | 99.07 | 162.15 |
| PC -> QT | AT&!AF&BT&!BF&!CT&CF&!EV | fall | 230.78 | 344.60 | 98.05 | 160.42 |
| PC -> QT | AT&!AF&BT&!BF&CT&!CF&!EV | fall | 252.82 | 377.82 | 100.00 | 163.58 |
| EV -> QT | !AT&AF&BT&!BF&CT&!CF&PC | rise | 381.46 | 620.70 | 159.53 | 256.90 |
| EV -> QT | AT&!AF&!BT&BF&CT&!CF&PC | rise | 363.78 | 589.44 | 146.27 | 231.47 |
| EV -> QT | AT&!AF&BT&!BF&!CT&CF&PC | rise | 335.25 | 538.53 | 138.85 | 218.28 |
| EV -> QT | AT&!AF&BT&!BF&CT&!CF&PC | rise | 381.03 | 620.94 | 164.51 | 266.95 |
| AT -> QF | !AF&!BT&BF&!CT&CF&PC&EV | rise | 379.93 | 614.95 | 159.56 | 254.82 |
| AF -> QF | !AT&!BT&BF&!CT&CF&PC&EV | rise | 378.97 | 613.60 | 164.80 | 264.99 |
| AF -> QF | !AT&!BT&BF&CT&!CF&PC&EV | rise | 333.82 | 535.71 | 139.52 | 219.32 |
| AF -> QF | !AT&BT&!BF&!CT&CF&PC&EV | rise | 363.31 | 588.43 | 146.91 | 232.59 |
| BT -> QF | !AT&AF&!BF&!CT&CF&PC&EV | rise | 354.50 | 567.52 | 147.12 | 232.23 |
| BF -> QF | !AT&AF&!BT&!CT&CF&PC&EV | rise | 360.42 | 573.48 | 159.84 | 253.62 |
| BF -> QF | !AT&AF&!BT&CT&!CF&PC&EV | rise | 319.96 | 508.21 | 139.56 | 219.33 |
| BF -> QF | AT&!AF&!BT&!CT&CF&PC&EV | rise | 361.22 | 575.11 | 154.77 | 244.86 |
| CT -> QF | !AT&AF&!BT&BF&!CF&PC&EV | rise | 306.68 | 481.75 | 139.43 | 220.51 |
| CF -> QF | !AT&AF&!BT&BF&!CT&PC&EV | rise | 343.61 | 498.04 | 156.67 | 242.99 |
| CF -> QF | !AT&AF&BT&!BF&!CT&PC&EV | rise | 321.96 | 505.09 | 145.57 | 230.43 |
| CF -> QF | AT&!AF&!BT&BF&!CT&PC&EV | rise | 338.82 | 497.13 | 154.41 | 240.17 |
| PC -> QF | !AT&AF&!BT&BF&!CT&CF&!EV | fall | 255.14 | 381.76 | 100.26 | 164.06 |
| PC -> QF | !AT&AF&!BT&BF&CT&!CF&!EV | fall | 233.02 | 348.42 | 98.35 | 160.87 |
| PC -> QF | !AT&AF&BT&!BF&!CT&CF&!EV | fall | 245.83 | 367.72 | 99.34 | 162.66 |
| PC -> QF | AT&!AF&!BT&BF&!CT&CF&!EV | fall | 254.92 | 381.38 | 100.28 | 164.15 |
| EV -> QF | !AT&AF&!BT&BF&!CT&CF&PC | rise | 384.00 | 626.40 | 165.23 | 268.27 |
| EV -> QF | !AT&AF&!BT&BF&CT&!CF&PC | rise | 338.28 | 544.08 | 139.34 | 219.43 |
| EV -> QF | !AT&AF&BT&!BF&!CT&CF&PC | rise | 366.77 | 594.89 | 146.88 | 232.59 |
| EV -> QF | AT&!AF&!BT&BF&!CT&CF&PC | rise | 384.45 | 626.17 | 160.12 | 257.98 |
| AT -> XT | !AF&!BT&BF&CT&!CF&PC&EV | fall | 174.33 | 272.00 | 169.52 | 284.04 |
| AT -> XT | !AF&BT&!BF&!CT&CF&PC&EV | fall | 165.69 | 257.48 | 148.67 | 246.30 |
| AT -> XT | !AF&BT&!BF&CT&!CF&PC&EV | fall | 167.11 | 259.25 | 189.69 | 314.69 |
| AF -> XT | !AT&BT&!BF&CT&!CF&PC&EV | fall | 174.76 | 272.65 | 184.17 | 306.16 |
| BT -> XT | !AT&AF&!BF&CT&!CF&PC&EV | fall | 165.25 | 253.30 | 179.04 | 291.49 |
| BT -> XT | AT&!AF&!BF&!CT&CF&PC&EV | fall | 152.33 | 231.20 | 150.91 | 247.06 |
| BT -> XT | AT&!AF&!BF&CT&!CF&PC&EV | fall | 154.04 | 233.13 | 188.78 | 307.72 |
| BF -> XT | AT&!AF&!BT&CT&!CF&PC&EV | fall | 164.23 | 251.62 | 171.92 | 283.28 |
| CT -> XT | !AT&AF&BT&!BF&!CF&PC&EV | fall | 144.91 | 187.58 | 176.45 | 261.79 |
| CT -> XT | AT&!AF&!BT&BF&!CF&PC&EV | fall | 142.08 | 205.03 | 162.38 | 263.62 |
| CT -> XT | AT&!AF&BT&!BF&!CF&PC&EV | fall | 146.87 | 184.74 | 178.41 | 260.60 |
| CF -> XT | AT&!AF&BT&!BF&!CT&PC&EV | fall | 141.75 | 208.24 | 153.10 | 247.58 |
| PC -> XT | !AT&AF&BT&!BF&CT&!CF&!EV | rise | 134.16 | 182.97 | 117.54 | 167.52 |
| PC -> XT | AT&!AF&!BT&BF&CT&!CF&!EV | rise | 126.90 | 172.41 | 111.70 | 157.98 |
| PC -> XT | AT&!AF&BT&!BF&!CT&CF&!EV | rise | 116.17 | 156.94 | 104.11 | 145.11 |
| PC -> XT | AT&!AF&BT&!BF&CT&!CF&!EV | rise | 134.36 | 183.31 | 117.55 | 167.68 |
| EV -> XT | !AT&AF&BT&!BF&CT&!CF&PC | fall | 178.28 | 279.34 | 184.21 | 309.57 |
| EV -> XT | AT&!AF&!BT&BF&CT&!CF&PC | fall | 177.93 | 278.74 | 168.61 | 283.69 |
| EV -> XT | AT&!AF&BT&!BF&!CT&CF&PC | fall | 170.31 | 266.00 | 147.55 | 245.85 |
| EV -> XT | AT&!AF&BT&!BF&CT&!CF&PC | fall | 171.84 | 267.87 | 189.03 | 317.28 |
| AT -> XF | !AF&!BT&BF&!CT&CF&PC&EV | fall | 176.64 | 276.13 | 186.52 | 310.52 |
| AF -> XF | !AT&!BT&BF&!CT&CF&PC&EV | fall | 169.04 | 262.68 | 192.17 | 319.27 |
| AF -> XF | !AT&!BT&BF&CT&!CF&PC&EV | fall | 167.57 | 260.88 | 151.12 | 250.80 |
| AF -> XF | !AT&BT&!BF&!CT&CF&PC&EV | fall | 176.38 | 275.65 | 171.91 | 288.37 |
| BT -> XF | !AT&AF&!BF&!CT&CF&PC&EV | fall | 167.04 | 256.58 | 174.30 | 287.62 |
| BF -> XF | !AT&AF&!BT&!CT&CF&PC&EV | fall | 155.33 | 235.30 | 189.88 | 309.76 |
| BF -> XF | !AT&AF&!BT&CT&!CF&PC&EV | fall | 153.66 | 233.50 | 153.26 | 251.52 |
| BF -> XF | AT&!AF&!BT&!CT&CF&PC&EV | fall | 166.23 | 255.03 | 180.37 | 293.94 |
| CT -> XF | !AT&AF&!BT&BF&!CF&PC&EV | fall | 140.71 | 205.79 | 155.40 | 251.84 |
| CF -> XF | !AT&AF&!BT&BF&!CT&PC&EV | fall | 148.41 | 190.25 | 182.05 | 266.23 |
| CF -> XF | !AT&AF&BT&!BF&!CT&PC&EV | fall | 144.14 | 208.83 | 164.62 | 268.00 |
| CF -> XF | AT&!AF&!BT&BF&!CT&PC&EV | fall | 146.94 | 191.94 | 178.96 | 266.53 |
| PC -> XF | !AT&AF&!BT&BF&!CT&CF&!EV | rise | 135.87 | 185.88 | 119.00 | 170.22 |
| PC -> XF | !AT&AF&!BT&BF&CT&!CF&!EV | rise | 117.67 | 159.39 | 105.47 | 147.50 |
| PC -> XF | !AT&AF&BT&!BF&!CT&CF&!EV | rise | 128.35 | 174.92 | 113.07 | 160.46 |
| PC -> XF | AT&!AF&!BT&BF&!CT&CF&!EV | rise | 135.63 | 185.48 | 118.97 | 170.16 |
| EV -> XF | !AT&AF&!BT&BF&!CT&CF&PC | fall | 173.57 | 271.24 | 191.54 | 321.93 |
| EV -> XF | !AT&AF&!BT&BF&CT&!CF&PC | fall | 172.16 | 269.33 | 150.01 | 250.38 |
| EV -> XF | !AT&AF&BT&!BF&!CT&CF&PC | fall | 179.89 | 282.17 | 170.99 | 288.04 |
| EV -> XF | AT&!AF&!BT&BF&!CT&CF&PC | fall | 180.33 | 282.97 | 186.59 | 313.97 |

- Slowest arc, typ: 384.45 ps, EV -> QF rise when AT&!AF&!BT&BF&!CT&CF&PC
- Slowest arc, slow: 626.40 ps, EV -> QF rise when !AT&AF&!BT&BF&!CT&CF&PC

## Internal energy

Internal energy per transition (the Liberty's internal_power tables, pJ shown as fJ; its definition is in the Liberty header), at the same point; one entry per switching event, on the output that carries it.

| arc | when | output edge | energy typ (fJ) | energy slow (fJ) |
| --- | --- | --- | --- | --- |
| AT -> QT | !AF&!BT&BF&CT&!CF&PC&EV | rise | 22.260 | 18.263 |
| AT -> QT | !AF&BT&!BF&!CT&CF&PC&EV | rise | 19.512 | 16.001 |
| AT -> QT | !AF&BT&!BF&CT&!CF&PC&EV | rise | 24.116 | 19.652 |
| AF -> QT | !AT&BT&!BF&CT&!CF&PC&EV | rise | 24.024 | 19.576 |
| BT -> QT | !AT&AF&!BF&CT&!CF&PC&EV | rise | 21.647 | 17.632 |
| BT -> QT | AT&!AF&!BF&!CT&CF&PC&EV | rise | 18.079 | 14.909 |
| BT -> QT | AT&!AF&!BF&CT&!CF&PC&EV | rise | 21.778 | 17.699 |
| BF -> QT | AT&!AF&!BT&CT&!CF&PC&EV | rise | 21.009 | 17.275 |
| CT -> QT | !AT&AF&BT&!BF&!CF&PC&EV | rise | 17.888 | 13.616 |
| CT -> QT | AT&!AF&!BT&BF&!CF&PC&EV | rise | 16.107 | 14.044 |
| CT -> QT | AT&!AF&BT&!BF&!CF&PC&EV | rise | 18.330 | 13.666 |
| CF -> QT | AT&!AF&BT&!BF&!CT&PC&EV | rise | 15.647 | 13.941 |
| PC -> QT | !AT&AF&BT&!BF&CT&!CF&!EV | fall | 13.408 | 11.172 |
| PC -> QT | AT&!AF&!BT&BF&CT&!CF&!EV | fall | 12.722 | 10.580 |
| PC -> QT | AT&!AF&BT&!BF&!CT&CF&!EV | fall | 11.960 | 9.910 |
| PC -> QT | AT&!AF&BT&!BF&CT&!CF&!EV | fall | 13.402 | 11.172 |
| EV -> QT | !AT&AF&BT&!BF&CT&!CF&PC | rise | 25.692 | 20.913 |
| EV -> QT | AT&!AF&!BT&BF&CT&!CF&PC | rise | 23.796 | 19.390 |
| EV -> QT | AT&!AF&BT&!BF&!CT&CF&PC | rise | 21.112 | 17.196 |
| EV -> QT | AT&!AF&BT&!BF&CT&!CF&PC | rise | 25.773 | 21.026 |
| AT -> QF | !AF&!BT&BF&!CT&CF&PC&EV | rise | 24.535 | 20.035 |
| AF -> QF | !AT&!BT&BF&!CT&CF&PC&EV | rise | 24.561 | 20.047 |
| AF -> QF | !AT&!BT&BF&CT&!CF&PC&EV | rise | 19.947 | 16.388 |
| AF -> QF | !AT&BT&!BF&!CT&CF&PC&EV | rise | 22.687 | 18.652 |
| BT -> QF | !AT&AF&!BF&!CT&CF&PC&EV | rise | 21.518 | 17.735 |
| BF -> QF | !AT&AF&!BT&!CT&CF&PC&EV | rise | 22.162 | 18.024 |
| BF -> QF | !AT&AF&!BT&CT&!CF&PC&EV | rise | 18.503 | 15.269 |
| BF -> QF | AT&!AF&!BT&!CT&CF&PC&EV | rise | 22.027 | 17.958 |
| CT -> QF | !AT&AF&!BT&BF&!CF&PC&EV | rise | 15.841 | 14.099 |
| CF -> QF | !AT&AF&!BT&BF&!CT&PC&EV | rise | 19.088 | 14.348 |
| CF -> QF | !AT&AF&BT&!BF&!CT&PC&EV | rise | 16.850 | 14.704 |
| CF -> QF | AT&!AF&!BT&BF&!CT&PC&EV | rise | 18.649 | 14.296 |
| PC -> QF | !AT&AF&!BT&BF&!CT&CF&!EV | fall | 13.480 | 11.243 |
| PC -> QF | !AT&AF&!BT&BF&CT&!CF&!EV | fall | 12.028 | 9.977 |
| PC -> QF | !AT&AF&BT&!BF&!CT&CF&!EV | fall | 12.786 | 10.647 |
| PC -> QF | AT&!AF&!BT&BF&!CT&CF&!EV | fall | 13.479 | 11.241 |
| EV -> QF | !AT&AF&!BT&BF&!CT&CF&PC | rise | 26.249 | 21.456 |
| EV -> QF | !AT&AF&!BT&BF&CT&!CF&PC | rise | 21.577 | 17.615 |
| EV -> QF | !AT&AF&BT&!BF&!CT&CF&PC | rise | 24.264 | 19.809 |
| EV -> QF | AT&!AF&!BT&BF&!CT&CF&PC | rise | 26.166 | 21.339 |

## Full keeper: delay cost

EV to the rising output on the cell's extracted netlist, as drawn and with the keeper's output-gated devices taken out (X1, X16, X3, X9), ideal sources, EV transition 0.0966 ns, 0.0234 pF on each output, XT and XF each loaded by the stated load of the completion detector's input on it (liberty.detector_load); the slowest valid code (A B ... as bits). Made by `python3 -m iltri.keeper` (build/reports/keeper.json).

| corner | XT / XF load (fF) | with the keeper (ps) | without (ps) | delay cost (%) |
| --- | --- | --- | --- | --- |
| typ | 2.133 / 2.048 | 348.02 (code 000) | 283.90 (code 000) | +22.6 |
| slow | 2.105 / 2.003 | 558.26 (code 011) | 458.53 (code 000) | +21.7 |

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
| `lib/iltri_typ_1p20V_25C.lib` | 0885ba5326a418dc |
| `lib/iltri_slow_1p08V_125C.lib` | bd0a4ea11c64e72e |

- What the Liberty files record of the run that made them:
  - typ: regenerate with: python3 -m iltri.char --commit
  - typ: Netlist: iltri_slg_facarry_x1: extracted netlist (Magic, C only, RC corner nom), pre_layout=0.
  - typ: generation date: not recorded in the Liberty file
  - slow: regenerate with: python3 -m iltri.char --commit
  - slow: Netlist: iltri_slg_facarry_x1: extracted netlist (Magic, C only, RC corner max), pre_layout=0.
  - slow: generation date: not recorded in the Liberty file
