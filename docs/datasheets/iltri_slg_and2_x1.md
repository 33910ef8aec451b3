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

The dynamic nodes XT and XF are read at their stated detector load instead, the load their tables end at (their max_capacitance) and the other tables assume on them: typ 0.00288593 pF; slow 0.00272248 pF (Iltri specification, section 3.5).

| arc | when | output edge | delay typ (ps) | delay slow (ps) | transition typ (ps) | transition slow (ps) |
| --- | --- | --- | --- | --- | --- | --- |
| AT -> QT | !AF&BT&!BF&PC&EV | rise | 244.42 | 368.83 | 125.76 | 195.20 |
| BT -> QT | AT&!AF&!BF&PC&EV | rise | 250.09 | 382.74 | 125.84 | 195.21 |
| PC -> QT | AT&!AF&BT&!BF&!EV | fall | 215.12 | 316.00 | 96.17 | 157.08 |
| EV -> QT | AT&!AF&BT&!BF&PC | rise | 265.20 | 408.21 | 125.52 | 195.16 |
| AT -> QF | !AF&!BT&BF&PC&EV | rise | 258.98 | 394.44 | 127.05 | 197.26 |
| AF -> QF | !AT&!BT&BF&PC&EV | rise | 269.97 | 410.90 | 129.32 | 200.84 |
| AF -> QF | !AT&BT&!BF&PC&EV | rise | 269.99 | 410.95 | 129.31 | 200.81 |
| BT -> QF | !AT&AF&!BF&PC&EV | rise | 273.37 | 422.60 | 129.32 | 201.16 |
| BF -> QF | !AT&AF&!BT&PC&EV | rise | 275.78 | 427.15 | 129.31 | 201.09 |
| BF -> QF | AT&!AF&!BT&PC&EV | rise | 265.72 | 410.79 | 127.03 | 197.45 |
| PC -> QF | !AT&AF&!BT&BF&!EV | fall | 232.38 | 342.76 | 97.08 | 158.33 |
| PC -> QF | !AT&AF&BT&!BF&!EV | fall | 232.43 | 342.91 | 97.03 | 158.28 |
| PC -> QF | AT&!AF&!BT&BF&!EV | fall | 226.08 | 333.81 | 96.77 | 157.80 |
| EV -> QF | !AT&AF&!BT&BF&PC | rise | 289.79 | 451.47 | 129.17 | 201.19 |
| EV -> QF | !AT&AF&BT&!BF&PC | rise | 289.84 | 451.60 | 129.18 | 201.19 |
| EV -> QF | AT&!AF&!BT&BF&PC | rise | 279.51 | 434.01 | 126.72 | 197.37 |
| AT -> XT | !AF&BT&!BF&PC&EV | fall | 105.73 | 147.20 | 107.54 | 158.07 |
| BT -> XT | AT&!AF&!BF&PC&EV | fall | 111.60 | 161.03 | 102.72 | 155.23 |
| PC -> XT | AT&!AF&BT&!BF&!EV | rise | 106.04 | 139.60 | 91.80 | 121.25 |
| EV -> XT | AT&!AF&BT&!BF&PC | fall | 127.57 | 186.81 | 97.24 | 151.58 |
| AT -> XF | !AF&!BT&BF&PC&EV | fall | 115.18 | 162.73 | 118.76 | 180.12 |
| AF -> XF | !AT&!BT&BF&PC&EV | fall | 119.46 | 169.15 | 125.70 | 190.50 |
| AF -> XF | !AT&BT&!BF&PC&EV | fall | 119.50 | 169.28 | 125.70 | 190.46 |
| BT -> XF | !AT&AF&!BF&PC&EV | fall | 120.87 | 175.72 | 124.81 | 195.01 |
| BF -> XF | !AT&AF&!BT&PC&EV | fall | 123.11 | 180.00 | 124.73 | 195.09 |
| BF -> XF | AT&!AF&!BT&PC&EV | fall | 122.13 | 178.94 | 114.38 | 177.71 |
| PC -> XF | !AT&AF&!BT&BF&!EV | rise | 118.93 | 158.60 | 105.25 | 143.89 |
| PC -> XF | !AT&AF&BT&!BF&!EV | rise | 118.95 | 158.66 | 105.30 | 143.99 |
| PC -> XF | AT&!AF&!BT&BF&!EV | rise | 113.40 | 151.01 | 101.69 | 138.29 |
| EV -> XF | !AT&AF&!BT&BF&PC | fall | 137.58 | 203.58 | 120.16 | 193.30 |
| EV -> XF | !AT&AF&BT&!BF&PC | fall | 137.66 | 203.72 | 120.16 | 193.31 |
| EV -> XF | AT&!AF&!BT&BF&PC | fall | 136.63 | 202.47 | 109.50 | 174.67 |

- Slowest arc, typ: 289.84 ps, EV -> QF rise when !AT&AF&BT&!BF&PC
- Slowest arc, slow: 451.60 ps, EV -> QF rise when !AT&AF&BT&!BF&PC

## Internal energy

Internal energy per transition (the Liberty's internal_power tables, pJ shown as fJ; its definition is in the Liberty header), at the same point; one entry per switching event, on the output that carries it.

| arc | when | output edge | energy typ (fJ) | energy slow (fJ) |
| --- | --- | --- | --- | --- |
| AT -> QT | !AF&BT&!BF&PC&EV | rise | 12.859 | 10.507 |
| BT -> QT | AT&!AF&!BF&PC&EV | rise | 14.546 | 11.746 |
| PC -> QT | AT&!AF&BT&!BF&!EV | fall | 10.604 | 8.692 |
| EV -> QT | AT&!AF&BT&!BF&PC | rise | 18.259 | 14.682 |
| AT -> QF | !AF&!BT&BF&PC&EV | rise | 13.759 | 11.233 |
| AF -> QF | !AT&!BT&BF&PC&EV | rise | 14.356 | 11.572 |
| AF -> QF | !AT&BT&!BF&PC&EV | rise | 14.365 | 11.580 |
| BT -> QF | !AT&AF&!BF&PC&EV | rise | 16.774 | 13.476 |
| BF -> QF | !AT&AF&!BT&PC&EV | rise | 16.768 | 13.483 |
| BF -> QF | AT&!AF&!BT&PC&EV | rise | 15.411 | 12.444 |
| PC -> QF | !AT&AF&!BT&BF&!EV | fall | 11.680 | 9.678 |
| PC -> QF | !AT&AF&BT&!BF&!EV | fall | 11.684 | 9.680 |
| PC -> QF | AT&!AF&!BT&BF&!EV | fall | 11.501 | 9.520 |
| EV -> QF | !AT&AF&!BT&BF&PC | rise | 20.566 | 16.533 |
| EV -> QF | !AT&AF&BT&!BF&PC | rise | 20.581 | 16.545 |
| EV -> QF | AT&!AF&!BT&BF&PC | rise | 19.183 | 15.437 |

## Full keeper: delay cost

EV to the rising output on the cell's extracted netlist, as drawn and with the keeper's output-gated devices taken out (X0, X15, X5, X9), ideal sources, EV transition 0.0966 ns, 0.0234 pF on each output, XT and XF each loaded by the stated detector load; the slowest valid code (A B ... as bits). Made by `python3 -m iltri.keeper` (build/reports/keeper.json).

| corner | XT/XF load (fF) | with the keeper (ps) | without (ps) | delay cost (%) |
| --- | --- | --- | --- | --- |
| typ | 2.886 | 270.47 (code 00) | 239.44 (code 00) | +13.0 |
| slow | 2.722 | 420.45 (code 00) | 372.76 (code 00) | +12.8 |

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
| `lib/iltri_typ_1p20V_25C.lib` | ac747feceb1b560d |
| `lib/iltri_slow_1p08V_125C.lib` | c74df9fc2a25ac91 |

- What the Liberty files record of the run that made them:
  - typ: regenerate with: python3 -m iltri.char --commit
  - typ: Netlist: iltri_slg_and2_x1: extracted netlist (Magic, C only, RC corner nom), pre_layout=0.
  - typ: generation date: not recorded in the Liberty file
  - slow: regenerate with: python3 -m iltri.char --commit
  - slow: Netlist: iltri_slg_and2_x1: extracted netlist (Magic, C only, RC corner max), pre_layout=0.
  - slow: generation date: not recorded in the Liberty file
