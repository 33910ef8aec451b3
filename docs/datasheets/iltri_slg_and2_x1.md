# iltri_slg_and2_x1

Iltri datasheet (Iltri specification, section 3.6), written by `python3 -m iltri.datasheet --commit`; do not edit. Every figure is read from the committed Liberty files named under "Run".

## Function

Dual-rail DR-SLG AND2 (Q = A and B), precharge PC active low, evaluate EV active high; XT/XF are the dynamic nodes for a PD-Hybrid completion detector.

State table, from the cell's functional vectors (Iltri specification, section 4.3); `hold`: the output keeps its previous value.

| AT | AF | BT | BF | PC | EV | QT | QF | XT | XF |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 1 | 1 |
| 0 | 1 | 0 | 1 | 1 | 0 | hold | hold | hold | hold |
| 0 | 1 | 0 | 1 | 1 | 1 | 0 | 1 | 1 | 0 |
| 0 | 1 | 1 | 0 | 1 | 0 | hold | hold | hold | hold |
| 0 | 0 | 0 | 0 | 1 | 0 | hold | hold | hold | hold |
| 0 | 0 | 0 | 0 | 1 | 1 | hold | hold | hold | hold |
| 0 | 1 | 0 | 0 | 1 | 1 | 0 | 0 | 1 | 1 |
| 0 | 1 | 1 | 0 | 1 | 1 | 0 | 1 | 1 | 0 |
| 1 | 0 | 0 | 1 | 1 | 0 | hold | hold | hold | hold |
| 0 | 0 | 1 | 0 | 1 | 1 | 0 | 0 | 1 | 1 |
| 1 | 0 | 0 | 1 | 1 | 1 | 0 | 1 | 1 | 0 |
| 1 | 0 | 1 | 0 | 1 | 0 | hold | hold | hold | hold |
| 1 | 0 | 0 | 0 | 1 | 1 | 0 | 0 | 1 | 1 |
| 1 | 0 | 1 | 0 | 1 | 1 | 1 | 0 | 0 | 1 |

## Layout

- Area (Liberty, typ and slow): 41.1264 um2
- prBoundary: 8.16 um x 5.04 um; LEF SIZE 8.16 BY 5.04
- Transistors (committed CDL): 23 (sg13_lv_nmos 15, sg13_lv_pmos 8)

![layout of iltri_slg_and2_x1](../../build/datasheets/iltri_slg_and2_x1.png)

Picture: `build/datasheets/iltri_slg_and2_x1.png` (a build product, not committed), made by `python3 -m iltri.datasheet` from the built GDS (`python3 -m iltri.layout --png`).

## Pins

| pin | direction | LEF direction, use | capacitance typ (fF) | capacitance slow (fF) |
| --- | --- | --- | --- | --- |
| AT | input | input signal | 2.904 | 2.935 |
| AF | input | input signal | 3.093 | 3.044 |
| BT | input | input signal | 2.424 | 2.349 |
| BF | input | input signal | 2.640 | 2.590 |
| PC | input | input signal | 3.470 | 3.424 |
| EV | input | input signal | 1.488 | 1.463 |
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
| AT -> QT | !AF&BT&!BF&PC&EV | rise | 328.53 | 509.91 | 138.48 | 216.03 |
| BT -> QT | AT&!AF&!BF&PC&EV | rise | 333.82 | 524.15 | 138.26 | 216.06 |
| PC -> QT | AT&!AF&BT&!BF&!EV | fall | 275.17 | 410.23 | 104.92 | 169.72 |
| EV -> QT | AT&!AF&BT&!BF&PC | rise | 348.14 | 549.34 | 138.33 | 215.96 |
| AT -> QF | !AF&!BT&BF&PC&EV | rise | 337.26 | 524.68 | 139.37 | 217.81 |
| AF -> QF | !AT&!BT&BF&PC&EV | rise | 347.57 | 540.15 | 142.04 | 221.70 |
| AF -> QF | !AT&BT&!BF&PC&EV | rise | 347.59 | 540.19 | 142.04 | 221.81 |
| BT -> QF | !AT&AF&!BF&PC&EV | rise | 350.51 | 551.81 | 142.19 | 222.30 |
| BF -> QF | !AT&AF&!BT&PC&EV | rise | 353.03 | 556.65 | 142.24 | 222.32 |
| BF -> QF | AT&!AF&!BT&PC&EV | rise | 343.85 | 541.54 | 139.40 | 217.82 |
| PC -> QF | !AT&AF&!BT&BF&!EV | fall | 287.98 | 429.73 | 105.88 | 171.06 |
| PC -> QF | !AT&AF&BT&!BF&!EV | fall | 288.03 | 429.83 | 105.84 | 171.08 |
| PC -> QF | AT&!AF&!BT&BF&!EV | fall | 281.91 | 420.87 | 105.49 | 170.43 |
| EV -> QF | !AT&AF&!BT&BF&PC | rise | 366.46 | 580.70 | 142.12 | 222.27 |
| EV -> QF | !AT&AF&BT&!BF&PC | rise | 366.53 | 580.82 | 142.12 | 222.24 |
| EV -> QF | AT&!AF&!BT&BF&PC | rise | 357.01 | 564.48 | 139.27 | 217.59 |
| AT -> XT | !AF&BT&!BF&PC&EV | fall | 160.42 | 234.49 | 166.95 | 265.28 |
| BT -> XT | AT&!AF&!BF&PC&EV | fall | 165.83 | 248.74 | 164.17 | 264.19 |
| PC -> XT | AT&!AF&BT&!BF&!EV | rise | 143.19 | 195.19 | 138.70 | 200.09 |
| EV -> XT | AT&!AF&BT&!BF&PC | fall | 180.38 | 274.05 | 160.97 | 262.60 |
| AT -> XF | !AF&!BT&BF&PC&EV | fall | 166.30 | 244.04 | 173.60 | 277.29 |
| AF -> XF | !AT&!BT&BF&PC&EV | fall | 170.87 | 250.62 | 179.51 | 286.04 |
| AF -> XF | !AT&BT&!BF&PC&EV | fall | 170.90 | 250.71 | 179.52 | 286.03 |
| BT -> XF | !AT&AF&!BF&PC&EV | fall | 171.75 | 257.54 | 179.94 | 290.98 |
| BF -> XF | !AT&AF&!BT&PC&EV | fall | 174.19 | 262.18 | 179.94 | 291.08 |
| BF -> XF | AT&!AF&!BT&PC&EV | fall | 172.97 | 260.79 | 170.90 | 276.31 |
| PC -> XF | !AT&AF&!BT&BF&!EV | rise | 153.11 | 209.94 | 148.25 | 216.78 |
| PC -> XF | !AT&AF&BT&!BF&!EV | rise | 153.15 | 209.99 | 148.30 | 216.86 |
| PC -> XF | AT&!AF&!BT&BF&!EV | rise | 147.94 | 202.47 | 144.54 | 210.95 |
| EV -> XF | !AT&AF&!BT&BF&PC | fall | 187.57 | 285.54 | 177.24 | 290.73 |
| EV -> XF | !AT&AF&BT&!BF&PC | fall | 187.64 | 285.70 | 177.25 | 290.76 |
| EV -> XF | AT&!AF&!BT&BF&PC | fall | 186.41 | 283.97 | 167.93 | 274.87 |

- Slowest arc, typ: 366.53 ps, EV -> QF rise when !AT&AF&BT&!BF&PC
- Slowest arc, slow: 580.82 ps, EV -> QF rise when !AT&AF&BT&!BF&PC

## Internal energy

Internal energy per transition (the Liberty's internal_power tables, pJ shown as fJ; its definition is in the Liberty header), at the same point; one entry per switching event, on the output that carries it.

| arc | when | output edge | energy typ (fJ) | energy slow (fJ) |
| --- | --- | --- | --- | --- |
| AT -> QT | !AF&BT&!BF&PC&EV | rise | 13.696 | 11.241 |
| BT -> QT | AT&!AF&!BF&PC&EV | rise | 15.382 | 12.474 |
| PC -> QT | AT&!AF&BT&!BF&!EV | fall | 10.576 | 8.652 |
| EV -> QT | AT&!AF&BT&!BF&PC | rise | 19.071 | 15.406 |
| AT -> QF | !AF&!BT&BF&PC&EV | rise | 14.535 | 11.905 |
| AF -> QF | !AT&!BT&BF&PC&EV | rise | 15.142 | 12.248 |
| AF -> QF | !AT&BT&!BF&PC&EV | rise | 15.150 | 12.256 |
| BT -> QF | !AT&AF&!BF&PC&EV | rise | 17.529 | 14.134 |
| BF -> QF | !AT&AF&!BT&PC&EV | rise | 17.543 | 14.152 |
| BF -> QF | AT&!AF&!BT&PC&EV | rise | 16.199 | 13.123 |
| PC -> QF | !AT&AF&!BT&BF&!EV | fall | 11.656 | 9.642 |
| PC -> QF | !AT&AF&BT&!BF&!EV | fall | 11.658 | 9.644 |
| PC -> QF | AT&!AF&!BT&BF&!EV | fall | 11.478 | 9.488 |
| EV -> QF | !AT&AF&!BT&BF&PC | rise | 21.333 | 17.195 |
| EV -> QF | !AT&AF&BT&!BF&PC | rise | 21.346 | 17.208 |
| EV -> QF | AT&!AF&!BT&BF&PC | rise | 19.954 | 16.109 |

## Full keeper: delay cost

EV to the rising output on the cell's extracted netlist, as drawn and with the keeper's output-gated devices taken out (X0, X15, X5, X9), ideal sources, EV transition 0.0966 ns, 0.0234 pF on each output, XT and XF each loaded by the stated load of the completion detector's input on it (liberty.detector_load); the slowest valid code (A B ... as bits). Made by `python3 -m iltri.keeper` (build/reports/keeper.json).

| corner | XT / XF load (fF) | with the keeper (ps) | without (ps) | delay cost (%) |
| --- | --- | --- | --- | --- |
| typ | 10.663 / 10.241 | 346.57 (code 00) | 309.85 (code 00) | +11.8 |
| slow | 10.525 / 10.017 | 550.01 (code 00) | 490.65 (code 00) | +12.1 |

## Leakage

| state (when) | leakage typ (pW) | leakage slow (pW) |
| --- | --- | --- |
| !AT&AF&!BT&BF&PC&EV | 338.78 | 1182.39 |
| !AT&AF&!BT&BF&!PC&!EV | 233.02 | 1103.23 |
| !AT&AF&BT&!BF&PC&EV | 353.44 | 1277.58 |
| !AT&AF&BT&!BF&!PC&!EV | 233.02 | 1103.23 |
| AT&!AF&!BT&BF&PC&EV | 327.50 | 1261.00 |
| AT&!AF&!BT&BF&!PC&!EV | 233.02 | 1103.23 |
| AT&!AF&BT&!BF&PC&EV | 351.20 | 1418.95 |
| AT&!AF&BT&!BF&!PC&!EV | 233.02 | 1103.23 |
| mean (cell_leakage_power) | 287.87 | 1194.11 |

## Run

- Command: `python3 -m iltri.datasheet --commit`
- Figures read at 0.0966 ns and 0.0234 pF from: typ: `lib/iltri_typ_1p20V_25C.lib` (library iltri_typ_1p20V_25C); slow: `lib/iltri_slow_1p08V_125C.lib` (library iltri_slow_1p08V_125C)
- Made from these files (SHA-256, first 16 hex digits):

| file | sha256 |
| --- | --- |
| `cells/iltri_slg_and2_x1/iltri_slg_and2_x1.py` | f7bbc92fd6834390 |
| `cells/iltri_slg_and2_x1/iltri_slg_and2_x1.stick` | 3af7ee44728998b8 |
| `cells/iltri_slg_and2_x1/iltri_slg_and2_x1.cdl` | 9fa101791ce00be7 |
| `cells/iltri_slg_and2_x1/iltri_slg_and2_x1.lef` | 33004316997df353 |
| `lib/iltri_typ_1p20V_25C.lib` | 798a4c9cbfa0de9c |
| `lib/iltri_slow_1p08V_125C.lib` | ab75b02af59ba11e |

- What the Liberty files record of the run that made them:
  - typ: regenerate with: python3 -m iltri.char --commit
  - typ: Netlist: iltri_slg_and2_x1: extracted netlist (Magic, C only, RC corner nom), pre_layout=0.
  - typ: generation date: not recorded in the Liberty file
  - slow: regenerate with: python3 -m iltri.char --commit
  - slow: Netlist: iltri_slg_and2_x1: extracted netlist (Magic, C only, RC corner max), pre_layout=0.
  - slow: generation date: not recorded in the Liberty file
