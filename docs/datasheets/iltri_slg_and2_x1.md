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

The dynamic nodes XT and XF are read at their stated detector load instead, the load their tables end at (their max_capacitance) and the other tables assume on them: typ XT 0.00213253 pF, XF 0.00204811 pF; slow XT 0.00210496 pF, XF 0.00200332 pF (Iltri specification, section 3.5).

| arc | when | output edge | delay typ (ps) | delay slow (ps) | transition typ (ps) | transition slow (ps) |
| --- | --- | --- | --- | --- | --- | --- |
| AT -> QT | !AF&BT&!BF&PC&EV | rise | 235.68 | 357.18 | 124.92 | 193.95 |
| BT -> QT | AT&!AF&!BF&PC&EV | rise | 241.53 | 371.13 | 124.88 | 193.91 |
| PC -> QT | AT&!AF&BT&!BF&!EV | fall | 208.94 | 308.16 | 95.60 | 156.54 |
| EV -> QT | AT&!AF&BT&!BF&PC | rise | 256.84 | 396.68 | 124.59 | 193.90 |
| AT -> QF | !AF&!BT&BF&PC&EV | rise | 249.56 | 381.14 | 125.74 | 195.76 |
| AF -> QF | !AT&!BT&BF&PC&EV | rise | 260.66 | 397.70 | 128.07 | 199.01 |
| AF -> QF | !AT&BT&!BF&PC&EV | rise | 260.66 | 397.76 | 128.07 | 199.07 |
| BT -> QF | !AT&AF&!BF&PC&EV | rise | 264.19 | 409.37 | 128.05 | 199.10 |
| BF -> QF | !AT&AF&!BT&PC&EV | rise | 266.59 | 413.94 | 128.08 | 199.15 |
| BF -> QF | AT&!AF&!BT&PC&EV | rise | 256.40 | 397.44 | 125.87 | 195.75 |
| PC -> QF | !AT&AF&!BT&BF&!EV | fall | 225.64 | 333.90 | 96.28 | 157.42 |
| PC -> QF | !AT&AF&BT&!BF&!EV | fall | 225.76 | 334.00 | 96.30 | 157.44 |
| PC -> QF | AT&!AF&!BT&BF&!EV | fall | 219.34 | 324.88 | 95.96 | 156.89 |
| EV -> QF | !AT&AF&!BT&BF&PC | rise | 280.73 | 438.33 | 127.89 | 199.22 |
| EV -> QF | !AT&AF&BT&!BF&PC | rise | 280.80 | 438.45 | 127.90 | 199.20 |
| EV -> QF | AT&!AF&!BT&BF&PC | rise | 270.36 | 420.76 | 125.64 | 195.75 |
| AT -> XT | !AF&BT&!BF&PC&EV | fall | 100.03 | 140.02 | 101.41 | 149.09 |
| BT -> XT | AT&!AF&!BF&PC&EV | fall | 106.05 | 153.80 | 96.29 | 145.96 |
| PC -> XT | AT&!AF&BT&!BF&!EV | rise | 102.12 | 134.95 | 87.07 | 114.85 |
| EV -> XT | AT&!AF&BT&!BF&PC | fall | 122.32 | 179.87 | 90.54 | 142.08 |
| AT -> XF | !AF&!BT&BF&PC&EV | fall | 109.06 | 154.51 | 112.44 | 170.01 |
| AF -> XF | !AT&!BT&BF&PC&EV | fall | 113.29 | 160.93 | 119.39 | 180.72 |
| AF -> XF | !AT&BT&!BF&PC&EV | fall | 113.33 | 160.99 | 119.39 | 180.71 |
| BT -> XF | !AT&AF&!BF&PC&EV | fall | 114.77 | 167.51 | 118.32 | 185.13 |
| BF -> XF | !AT&AF&!BT&PC&EV | fall | 117.01 | 171.78 | 118.28 | 185.20 |
| BF -> XF | AT&!AF&!BT&PC&EV | fall | 116.06 | 170.75 | 107.66 | 167.37 |
| PC -> XF | !AT&AF&!BT&BF&!EV | rise | 114.80 | 153.39 | 100.06 | 136.41 |
| PC -> XF | !AT&AF&BT&!BF&!EV | rise | 114.83 | 153.40 | 100.11 | 136.56 |
| PC -> XF | AT&!AF&!BT&BF&!EV | rise | 109.22 | 145.72 | 96.57 | 130.90 |
| EV -> XF | !AT&AF&!BT&BF&PC | fall | 131.73 | 195.56 | 113.38 | 183.21 |
| EV -> XF | !AT&AF&BT&!BF&PC | fall | 131.80 | 195.70 | 113.39 | 183.22 |
| EV -> XF | AT&!AF&!BT&BF&PC | fall | 130.85 | 194.43 | 102.43 | 164.09 |

- Slowest arc, typ: 280.80 ps, EV -> QF rise when !AT&AF&BT&!BF&PC
- Slowest arc, slow: 438.45 ps, EV -> QF rise when !AT&AF&BT&!BF&PC

## Internal energy

Internal energy per transition (the Liberty's internal_power tables, pJ shown as fJ; its definition is in the Liberty header), at the same point; one entry per switching event, on the output that carries it.

| arc | when | output edge | energy typ (fJ) | energy slow (fJ) |
| --- | --- | --- | --- | --- |
| AT -> QT | !AF&BT&!BF&PC&EV | rise | 12.776 | 10.448 |
| BT -> QT | AT&!AF&!BF&PC&EV | rise | 14.474 | 11.688 |
| PC -> QT | AT&!AF&BT&!BF&!EV | fall | 10.609 | 8.696 |
| EV -> QT | AT&!AF&BT&!BF&PC | rise | 18.181 | 14.627 |
| AT -> QF | !AF&!BT&BF&PC&EV | rise | 13.670 | 11.166 |
| AF -> QF | !AT&!BT&BF&PC&EV | rise | 14.265 | 11.505 |
| AF -> QF | !AT&BT&!BF&PC&EV | rise | 14.274 | 11.512 |
| BT -> QF | !AT&AF&!BF&PC&EV | rise | 16.693 | 13.412 |
| BF -> QF | !AT&AF&!BT&PC&EV | rise | 16.689 | 13.418 |
| BF -> QF | AT&!AF&!BT&PC&EV | rise | 15.322 | 12.376 |
| PC -> QF | !AT&AF&!BT&BF&!EV | fall | 11.688 | 9.682 |
| PC -> QF | !AT&AF&BT&!BF&!EV | fall | 11.688 | 9.684 |
| PC -> QF | AT&!AF&!BT&BF&!EV | fall | 11.505 | 9.525 |
| EV -> QF | !AT&AF&!BT&BF&PC | rise | 20.483 | 16.470 |
| EV -> QF | !AT&AF&BT&!BF&PC | rise | 20.496 | 16.483 |
| EV -> QF | AT&!AF&!BT&BF&PC | rise | 19.090 | 15.370 |

## Full keeper: delay cost

EV to the rising output on the cell's extracted netlist, as drawn and with the keeper's output-gated devices taken out (X0, X15, X5, X9), ideal sources, EV transition 0.0966 ns, 0.0234 pF on each output, XT and XF each loaded by the stated load of the completion detector's input on it (liberty.detector_load); the slowest valid code (A B ... as bits). Made by `python3 -m iltri.keeper` (build/reports/keeper.json).

| corner | XT / XF load (fF) | with the keeper (ps) | without (ps) | delay cost (%) |
| --- | --- | --- | --- | --- |
| typ | 2.133 / 2.048 | 261.54 (code 00) | 231.08 (code 00) | +13.2 |
| slow | 2.105 / 2.003 | 407.36 (code 00) | 360.71 (code 00) | +12.9 |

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
| `lib/iltri_typ_1p20V_25C.lib` | 0885ba5326a418dc |
| `lib/iltri_slow_1p08V_125C.lib` | bd0a4ea11c64e72e |

- What the Liberty files record of the run that made them:
  - typ: regenerate with: python3 -m iltri.char --commit
  - typ: Netlist: iltri_slg_and2_x1: extracted netlist (Magic, C only, RC corner nom), pre_layout=0.
  - typ: generation date: not recorded in the Liberty file
  - slow: regenerate with: python3 -m iltri.char --commit
  - slow: Netlist: iltri_slg_and2_x1: extracted netlist (Magic, C only, RC corner max), pre_layout=0.
  - slow: generation date: not recorded in the Liberty file
