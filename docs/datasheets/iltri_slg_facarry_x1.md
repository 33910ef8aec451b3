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

The dynamic nodes XT and XF are read at their stated detector load instead, the load their tables end at (their max_capacitance) and the other tables assume on them: typ 0.00288593 pF; slow 0.00272248 pF (Iltri specification, section 3.5).

| arc | when | output edge | delay typ (ps) | delay slow (ps) | transition typ (ps) | transition slow (ps) |
| --- | --- | --- | --- | --- | --- | --- |
| AT -> QT | !AF&!BT&BF&CT&!CF&PC&EV | rise | 370.63 | 597.27 | 148.20 | 233.83 |
| AT -> QT | !AF&BT&!BF&!CT&CF&PC&EV | rise | 341.34 | 544.80 | 140.55 | 220.57 |
| AT -> QT | !AF&BT&!BF&CT&!CF&PC&EV | rise | 386.00 | 622.01 | 166.10 | 266.31 |
| AF -> QT | !AT&BT&!BF&CT&!CF&PC&EV | rise | 387.08 | 623.76 | 160.81 | 256.39 |
| BT -> QT | !AT&AF&!BF&CT&!CF&PC&EV | rise | 370.39 | 587.47 | 156.31 | 246.82 |
| BT -> QT | AT&!AF&!BF&!CT&CF&PC&EV | rise | 328.12 | 518.49 | 140.61 | 220.56 |
| BT -> QT | AT&!AF&!BF&CT&!CF&PC&EV | rise | 369.44 | 585.70 | 161.61 | 255.96 |
| BF -> QT | AT&!AF&!BT&CT&!CF&PC&EV | rise | 360.99 | 574.96 | 148.29 | 233.60 |
| CT -> QT | !AT&AF&BT&!BF&!CF&PC&EV | rise | 345.92 | 504.98 | 155.59 | 241.54 |
| CT -> QT | AT&!AF&!BT&BF&!CF&PC&EV | rise | 329.43 | 513.87 | 146.79 | 231.89 |
| CT -> QT | AT&!AF&BT&!BF&!CF&PC&EV | rise | 349.82 | 504.19 | 157.52 | 244.31 |
| CF -> QT | AT&!AF&BT&!BF&!CT&PC&EV | rise | 317.30 | 496.81 | 140.56 | 221.50 |
| PC -> QT | !AT&AF&BT&!BF&CT&!CF&!EV | fall | 258.51 | 385.08 | 100.75 | 164.47 |
| PC -> QT | AT&!AF&!BT&BF&CT&!CF&!EV | fall | 249.45 | 371.42 | 99.83 | 163.04 |
| PC -> QT | AT&!AF&BT&!BF&!CT&CF&!EV | fall | 236.71 | 352.16 | 98.76 | 161.35 |
| PC -> QT | AT&!AF&BT&!BF&CT&!CF&!EV | fall | 258.70 | 385.39 | 100.66 | 164.41 |
| EV -> QT | !AT&AF&BT&!BF&CT&!CF&PC | rise | 391.55 | 634.75 | 161.46 | 259.48 |
| EV -> QT | AT&!AF&!BT&BF&CT&!CF&PC | rise | 374.14 | 603.88 | 148.01 | 233.90 |
| EV -> QT | AT&!AF&BT&!BF&!CT&CF&PC | rise | 345.87 | 553.33 | 140.58 | 220.56 |
| EV -> QT | AT&!AF&BT&!BF&CT&!CF&PC | rise | 391.08 | 634.90 | 166.54 | 269.54 |
| AT -> QF | !AF&!BT&BF&!CT&CF&PC&EV | rise | 391.14 | 631.32 | 161.63 | 257.91 |
| AF -> QF | !AT&!BT&BF&!CT&CF&PC&EV | rise | 390.13 | 629.91 | 167.07 | 268.06 |
| AF -> QF | !AT&!BT&BF&CT&!CF&PC&EV | rise | 345.60 | 552.93 | 141.32 | 222.04 |
| AF -> QF | !AT&BT&!BF&!CT&CF&PC&EV | rise | 374.81 | 605.27 | 148.99 | 235.46 |
| BT -> QF | !AT&AF&!BF&!CT&CF&PC&EV | rise | 366.05 | 584.34 | 149.07 | 235.12 |
| BF -> QF | !AT&AF&!BT&!CT&CF&PC&EV | rise | 371.63 | 589.80 | 161.94 | 256.59 |
| BF -> QF | !AT&AF&!BT&CT&!CF&PC&EV | rise | 331.79 | 525.42 | 141.37 | 222.07 |
| BF -> QF | AT&!AF&!BT&!CT&CF&PC&EV | rise | 372.54 | 591.61 | 156.71 | 247.22 |
| CT -> QF | !AT&AF&!BT&BF&!CF&PC&EV | rise | 318.56 | 499.07 | 141.27 | 223.13 |
| CF -> QF | !AT&AF&!BT&BF&!CT&PC&EV | rise | 355.04 | 514.51 | 158.75 | 246.14 |
| CF -> QF | !AT&AF&BT&!BF&!CT&PC&EV | rise | 333.66 | 522.06 | 147.57 | 233.14 |
| CF -> QF | AT&!AF&!BT&BF&!CT&PC&EV | rise | 350.30 | 513.73 | 156.45 | 242.78 |
| PC -> QF | !AT&AF&!BT&BF&!CT&CF&!EV | fall | 261.65 | 390.52 | 101.14 | 165.14 |
| PC -> QF | !AT&AF&!BT&BF&CT&!CF&!EV | fall | 239.61 | 357.24 | 99.16 | 161.95 |
| PC -> QF | !AT&AF&BT&!BF&!CT&CF&!EV | fall | 252.32 | 376.49 | 100.20 | 163.61 |
| PC -> QF | AT&!AF&!BT&BF&!CT&CF&!EV | fall | 261.43 | 390.18 | 101.14 | 165.20 |
| EV -> QF | !AT&AF&!BT&BF&!CT&CF&PC | rise | 395.15 | 642.59 | 167.49 | 271.25 |
| EV -> QF | !AT&AF&!BT&BF&CT&!CF&PC | rise | 350.08 | 561.29 | 141.41 | 222.10 |
| EV -> QF | !AT&AF&BT&!BF&!CT&CF&PC | rise | 378.27 | 611.67 | 149.00 | 235.44 |
| EV -> QF | AT&!AF&!BT&BF&!CT&CF&PC | rise | 395.66 | 642.51 | 162.27 | 261.06 |
| AT -> XT | !AF&!BT&BF&CT&!CF&PC&EV | fall | 181.36 | 281.72 | 177.06 | 294.56 |
| AT -> XT | !AF&BT&!BF&!CT&CF&PC&EV | fall | 172.70 | 266.98 | 156.44 | 257.30 |
| AT -> XT | !AF&BT&!BF&CT&!CF&PC&EV | fall | 174.21 | 268.66 | 197.14 | 325.15 |
| AF -> XT | !AT&BT&!BF&CT&!CF&PC&EV | fall | 181.71 | 282.39 | 191.60 | 316.57 |
| BT -> XT | !AT&AF&!BF&CT&!CF&PC&EV | fall | 172.49 | 262.99 | 186.35 | 301.84 |
| BT -> XT | AT&!AF&!BF&!CT&CF&PC&EV | fall | 159.38 | 240.78 | 158.55 | 258.02 |
| BT -> XT | AT&!AF&!BF&CT&!CF&PC&EV | fall | 161.05 | 242.58 | 196.04 | 317.97 |
| BF -> XT | AT&!AF&!BT&CT&!CF&PC&EV | fall | 171.37 | 261.32 | 179.33 | 293.74 |
| CT -> XT | !AT&AF&BT&!BF&!CF&PC&EV | fall | 152.12 | 196.60 | 183.67 | 272.74 |
| CT -> XT | AT&!AF&!BT&BF&!CF&PC&EV | fall | 149.12 | 214.67 | 169.78 | 274.48 |
| CT -> XT | AT&!AF&BT&!BF&!CF&PC&EV | fall | 154.05 | 193.53 | 185.53 | 271.59 |
| CF -> XT | AT&!AF&BT&!BF&!CT&PC&EV | fall | 148.81 | 217.97 | 160.60 | 258.59 |
| PC -> XT | !AT&AF&BT&!BF&CT&!CF&!EV | rise | 137.76 | 187.51 | 122.17 | 173.96 |
| PC -> XT | AT&!AF&!BT&BF&CT&!CF&!EV | rise | 130.51 | 176.96 | 116.34 | 164.36 |
| PC -> XT | AT&!AF&BT&!BF&!CT&CF&!EV | rise | 119.85 | 161.44 | 108.66 | 151.52 |
| PC -> XT | AT&!AF&BT&!BF&CT&!CF&!EV | rise | 138.02 | 187.89 | 122.19 | 174.02 |
| EV -> XT | !AT&AF&BT&!BF&CT&!CF&PC | fall | 185.26 | 288.87 | 191.69 | 320.10 |
| EV -> XT | AT&!AF&!BT&BF&CT&!CF&PC | fall | 184.95 | 288.38 | 176.19 | 294.25 |
| EV -> XT | AT&!AF&BT&!BF&!CT&CF&PC | fall | 177.34 | 275.56 | 155.39 | 256.88 |
| EV -> XT | AT&!AF&BT&!BF&CT&!CF&PC | fall | 178.85 | 277.43 | 196.55 | 327.84 |
| AT -> XF | !AF&!BT&BF&!CT&CF&PC&EV | fall | 184.48 | 287.23 | 194.77 | 322.63 |
| AF -> XF | !AT&!BT&BF&!CT&CF&PC&EV | fall | 176.95 | 273.67 | 200.43 | 331.47 |
| AF -> XF | !AT&!BT&BF&CT&!CF&PC&EV | fall | 175.37 | 271.94 | 159.75 | 263.63 |
| AF -> XF | !AT&BT&!BF&!CT&CF&PC&EV | fall | 184.13 | 286.75 | 180.27 | 300.64 |
| BT -> XF | !AT&AF&!BF&!CT&CF&PC&EV | fall | 174.91 | 267.64 | 182.53 | 299.84 |
| BF -> XF | !AT&AF&!BT&!CT&CF&PC&EV | fall | 163.12 | 246.39 | 197.91 | 321.78 |
| BF -> XF | !AT&AF&!BT&CT&!CF&PC&EV | fall | 161.47 | 244.53 | 161.74 | 264.27 |
| BF -> XF | AT&!AF&!BT&!CT&CF&PC&EV | fall | 174.11 | 266.11 | 188.49 | 306.01 |
| CT -> XF | !AT&AF&!BT&BF&!CF&PC&EV | fall | 148.59 | 216.99 | 163.69 | 264.61 |
| CF -> XF | !AT&AF&!BT&BF&!CT&PC&EV | fall | 156.46 | 200.57 | 189.98 | 278.92 |
| CF -> XF | !AT&AF&BT&!BF&!CT&PC&EV | fall | 151.94 | 219.93 | 172.86 | 280.59 |
| CF -> XF | AT&!AF&!BT&BF&!CT&PC&EV | fall | 154.88 | 202.55 | 186.95 | 279.27 |
| PC -> XF | !AT&AF&!BT&BF&!CT&CF&!EV | rise | 139.91 | 191.15 | 124.12 | 177.63 |
| PC -> XF | !AT&AF&!BT&BF&CT&!CF&!EV | rise | 121.75 | 164.61 | 110.54 | 154.98 |
| PC -> XF | !AT&AF&BT&!BF&!CT&CF&!EV | rise | 132.38 | 180.11 | 118.24 | 167.80 |
| PC -> XF | AT&!AF&!BT&BF&!CT&CF&!EV | rise | 139.66 | 190.71 | 124.11 | 177.56 |
| EV -> XF | !AT&AF&!BT&BF&!CT&CF&PC | fall | 181.46 | 282.23 | 199.88 | 334.22 |
| EV -> XF | !AT&AF&!BT&BF&CT&!CF&PC | fall | 179.94 | 280.35 | 158.73 | 263.22 |
| EV -> XF | !AT&AF&BT&!BF&!CT&CF&PC | fall | 187.72 | 293.15 | 179.41 | 300.37 |
| EV -> XF | AT&!AF&!BT&BF&!CT&CF&PC | fall | 188.12 | 293.97 | 194.89 | 326.24 |

- Slowest arc, typ: 395.66 ps, EV -> QF rise when AT&!AF&!BT&BF&!CT&CF&PC
- Slowest arc, slow: 642.59 ps, EV -> QF rise when !AT&AF&!BT&BF&!CT&CF&PC

## Internal energy

Internal energy per transition (the Liberty's internal_power tables, pJ shown as fJ; its definition is in the Liberty header), at the same point; one entry per switching event, on the output that carries it.

| arc | when | output edge | energy typ (fJ) | energy slow (fJ) |
| --- | --- | --- | --- | --- |
| AT -> QT | !AF&!BT&BF&CT&!CF&PC&EV | rise | 22.370 | 18.338 |
| AT -> QT | !AF&BT&!BF&!CT&CF&PC&EV | rise | 19.620 | 16.078 |
| AT -> QT | !AF&BT&!BF&CT&!CF&PC&EV | rise | 24.224 | 19.721 |
| AF -> QT | !AT&BT&!BF&CT&!CF&PC&EV | rise | 24.135 | 19.648 |
| BT -> QT | !AT&AF&!BF&CT&!CF&PC&EV | rise | 21.746 | 17.705 |
| BT -> QT | AT&!AF&!BF&!CT&CF&PC&EV | rise | 18.190 | 14.986 |
| BT -> QT | AT&!AF&!BF&CT&!CF&PC&EV | rise | 21.884 | 17.771 |
| BF -> QT | AT&!AF&!BT&CT&!CF&PC&EV | rise | 21.112 | 17.349 |
| CT -> QT | !AT&AF&BT&!BF&!CF&PC&EV | rise | 17.999 | 13.694 |
| CT -> QT | AT&!AF&!BT&BF&!CF&PC&EV | rise | 16.218 | 14.124 |
| CT -> QT | AT&!AF&BT&!BF&!CF&PC&EV | rise | 18.439 | 13.745 |
| CF -> QT | AT&!AF&BT&!BF&!CT&PC&EV | rise | 15.761 | 14.021 |
| PC -> QT | !AT&AF&BT&!BF&CT&!CF&!EV | fall | 13.402 | 11.169 |
| PC -> QT | AT&!AF&!BT&BF&CT&!CF&!EV | fall | 12.715 | 10.577 |
| PC -> QT | AT&!AF&BT&!BF&!CT&CF&!EV | fall | 11.961 | 9.907 |
| PC -> QT | AT&!AF&BT&!BF&CT&!CF&!EV | fall | 13.405 | 11.171 |
| EV -> QT | !AT&AF&BT&!BF&CT&!CF&PC | rise | 25.785 | 20.984 |
| EV -> QT | AT&!AF&!BT&BF&CT&!CF&PC | rise | 23.899 | 19.464 |
| EV -> QT | AT&!AF&BT&!BF&!CT&CF&PC | rise | 21.221 | 17.272 |
| EV -> QT | AT&!AF&BT&!BF&CT&!CF&PC | rise | 25.871 | 21.099 |
| AT -> QF | !AF&!BT&BF&!CT&CF&PC&EV | rise | 24.659 | 20.120 |
| AF -> QF | !AT&!BT&BF&!CT&CF&PC&EV | rise | 24.678 | 20.131 |
| AF -> QF | !AT&!BT&BF&CT&!CF&PC&EV | rise | 20.064 | 16.478 |
| AF -> QF | !AT&BT&!BF&!CT&CF&PC&EV | rise | 22.808 | 18.736 |
| BT -> QF | !AT&AF&!BF&!CT&CF&PC&EV | rise | 21.635 | 17.822 |
| BF -> QF | !AT&AF&!BT&!CT&CF&PC&EV | rise | 22.274 | 18.106 |
| BF -> QF | !AT&AF&!BT&CT&!CF&PC&EV | rise | 18.619 | 15.359 |
| BF -> QF | AT&!AF&!BT&!CT&CF&PC&EV | rise | 22.133 | 18.044 |
| CT -> QF | !AT&AF&!BT&BF&!CF&PC&EV | rise | 15.965 | 14.193 |
| CF -> QF | !AT&AF&!BT&BF&!CT&PC&EV | rise | 19.210 | 14.439 |
| CF -> QF | !AT&AF&BT&!BF&!CT&PC&EV | rise | 16.976 | 14.798 |
| CF -> QF | AT&!AF&!BT&BF&!CT&PC&EV | rise | 18.771 | 14.388 |
| PC -> QF | !AT&AF&!BT&BF&!CT&CF&!EV | fall | 13.471 | 11.237 |
| PC -> QF | !AT&AF&!BT&BF&CT&!CF&!EV | fall | 12.027 | 9.973 |
| PC -> QF | !AT&AF&BT&!BF&!CT&CF&!EV | fall | 12.784 | 10.643 |
| PC -> QF | AT&!AF&!BT&BF&!CT&CF&!EV | fall | 13.472 | 11.235 |
| EV -> QF | !AT&AF&!BT&BF&!CT&CF&PC | rise | 26.360 | 21.540 |
| EV -> QF | !AT&AF&!BT&BF&CT&!CF&PC | rise | 21.699 | 17.706 |
| EV -> QF | !AT&AF&BT&!BF&!CT&CF&PC | rise | 24.385 | 19.896 |
| EV -> QF | AT&!AF&!BT&BF&!CT&CF&PC | rise | 26.276 | 21.422 |

## Full keeper: delay cost

EV to the rising output on the cell's extracted netlist, as drawn and with the keeper's output-gated devices taken out (X1, X16, X3, X9), ideal sources, EV transition 0.0966 ns, 0.0234 pF on each output, XT and XF each loaded by the stated detector load; the slowest valid code (A B ... as bits). Made by `python3 -m iltri.keeper` (build/reports/keeper.json).

| corner | XT/XF load (fF) | with the keeper (ps) | without (ps) | delay cost (%) |
| --- | --- | --- | --- | --- |
| typ | 2.886 | 359.04 (code 000) | 294.09 (code 000) | +22.1 |
| slow | 2.722 | 573.84 (code 000) | 473.20 (code 000) | +21.3 |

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
| `lib/iltri_typ_1p20V_25C.lib` | ac747feceb1b560d |
| `lib/iltri_slow_1p08V_125C.lib` | c74df9fc2a25ac91 |

- What the Liberty files record of the run that made them:
  - typ: regenerate with: python3 -m iltri.char --commit
  - typ: Netlist: iltri_slg_facarry_x1: extracted netlist (Magic, C only, RC corner nom), pre_layout=0.
  - typ: generation date: not recorded in the Liberty file
  - slow: regenerate with: python3 -m iltri.char --commit
  - slow: Netlist: iltri_slg_facarry_x1: extracted netlist (Magic, C only, RC corner max), pre_layout=0.
  - slow: generation date: not recorded in the Liberty file
