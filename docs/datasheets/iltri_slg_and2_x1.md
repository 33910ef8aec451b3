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
| 0 | 1 | 1 | 0 | 1 | 1 | 0 | 1 | 1 | 0 |
| 1 | 0 | 0 | 1 | 1 | 0 | hold | hold | hold | hold |
| 1 | 0 | 0 | 1 | 1 | 1 | 0 | 1 | 1 | 0 |
| 1 | 0 | 1 | 0 | 1 | 0 | hold | hold | hold | hold |
| 1 | 0 | 1 | 0 | 1 | 1 | 1 | 0 | 0 | 1 |

## Layout

- Area (Liberty, typ and slow): 33.8688 um2
- prBoundary: 6.72 um x 5.04 um; LEF SIZE 6.72 BY 5.04
- Transistors (committed CDL): 17 (sg13_lv_nmos 11, sg13_lv_pmos 6)

![layout of iltri_slg_and2_x1](../../build/datasheets/iltri_slg_and2_x1.png)

Picture: `build/datasheets/iltri_slg_and2_x1.png` (a build product, not committed), made by `python3 -m iltri.datasheet` from the built GDS (`python3 -m iltri.layout --png`).

## Pins

| pin | direction | LEF direction, use | capacitance typ (fF) | capacitance slow (fF) |
| --- | --- | --- | --- | --- |
| AT | input | input signal | 2.907 | 2.940 |
| AF | input | input signal | 3.062 | 3.018 |
| BT | input | input signal | 2.464 | 2.396 |
| BF | input | input signal | 2.593 | 2.539 |
| PC | input | input signal | 1.928 | 1.907 |
| EV | input | input signal | 1.470 | 1.445 |
| QT | output | output signal | - | - |
| QF | output | output signal | - | - |
| XT | output | output signal | - | - |
| XF | output | output signal | - | - |
| VDD | power | inout power | - | - |
| VSS | ground | inout ground | - | - |

## Timing at 0.0966 ns input transition and 0.0234 pF load

Bilinear interpolation in the Liberty tables at (0.0966 ns, 0.0234 pF), index points of the cell's own 7x7 tables (section 5). Delay 50 % to 50 %, transition 20 % to 80 %; `when`: the state of the other pins.

| arc | when | output edge | delay typ (ps) | delay slow (ps) | transition typ (ps) | transition slow (ps) |
| --- | --- | --- | --- | --- | --- | --- |
| AT -> QT | !AF&BT&!BF&PC&EV | rise | 174.24 | 262.89 | 106.34 | 164.79 |
| BT -> QT | AT&!AF&!BF&PC&EV | rise | 183.32 | 278.67 | 106.28 | 165.00 |
| PC -> QT | AT&!AF&BT&!BF&!EV | fall | 176.39 | 258.60 | 82.44 | 136.14 |
| EV -> QT | AT&!AF&BT&!BF&PC | rise | 198.82 | 302.71 | 106.16 | 165.00 |
| AT -> QF | !AF&!BT&BF&PC&EV | rise | 193.42 | 294.69 | 108.85 | 169.69 |
| AF -> QF | !AT&!BT&BF&PC&EV | rise | 204.78 | 311.44 | 111.02 | 172.53 |
| AF -> QF | !AT&BT&!BF&PC&EV | rise | 204.85 | 311.50 | 111.14 | 172.51 |
| BT -> QF | !AT&AF&!BF&PC&EV | rise | 209.58 | 322.33 | 110.86 | 172.61 |
| BF -> QF | !AT&AF&!BT&PC&EV | rise | 212.44 | 327.33 | 110.87 | 172.68 |
| BF -> QF | AT&!AF&!BT&PC&EV | rise | 203.07 | 312.49 | 109.05 | 169.65 |
| PC -> QF | !AT&AF&!BT&BF&!EV | fall | 197.41 | 290.89 | 84.51 | 139.39 |
| PC -> QF | !AT&AF&BT&!BF&!EV | fall | 197.50 | 290.98 | 84.50 | 139.40 |
| PC -> QF | AT&!AF&!BT&BF&!EV | fall | 190.83 | 281.78 | 84.20 | 138.94 |
| EV -> QF | !AT&AF&!BT&BF&PC | rise | 225.45 | 348.76 | 110.59 | 172.68 |
| EV -> QF | !AT&AF&BT&!BF&PC | rise | 225.51 | 348.91 | 110.61 | 172.58 |
| EV -> QF | AT&!AF&!BT&BF&PC | rise | 216.01 | 333.04 | 108.80 | 169.69 |
| PC -> XT | AT&!AF&BT&!BF&!EV | rise | 196.18 | 277.82 | 198.99 | 302.15 |
| EV -> XT | AT&!AF&BT&!BF&PC | fall | 242.06 | 377.12 | 234.42 | 384.07 |
| PC -> XF | !AT&AF&!BT&BF&!EV | rise | 207.54 | 295.70 | 213.71 | 325.96 |
| PC -> XF | !AT&AF&BT&!BF&!EV | rise | 207.58 | 295.78 | 213.76 | 326.28 |
| PC -> XF | AT&!AF&!BT&BF&!EV | rise | 202.49 | 288.28 | 209.46 | 320.07 |
| EV -> XF | !AT&AF&!BT&BF&PC | fall | 251.56 | 393.22 | 258.90 | 426.19 |
| EV -> XF | !AT&AF&BT&!BF&PC | fall | 251.63 | 393.36 | 258.91 | 426.19 |
| EV -> XF | AT&!AF&!BT&BF&PC | fall | 250.31 | 391.56 | 248.78 | 409.57 |

- Slowest arc, typ: 251.63 ps, EV -> XF fall when !AT&AF&BT&!BF&PC
- Slowest arc, slow: 393.36 ps, EV -> XF fall when !AT&AF&BT&!BF&PC

## Internal energy

Internal energy per transition (the Liberty's internal_power tables, pJ shown as fJ; its definition is in the Liberty header), at the same point; one entry per switching event, on the output that carries it.

| arc | when | output edge | energy typ (fJ) | energy slow (fJ) |
| --- | --- | --- | --- | --- |
| AT -> QT | !AF&BT&!BF&PC&EV | rise | 7.296 | 6.088 |
| BT -> QT | AT&!AF&!BF&PC&EV | rise | 9.181 | 7.446 |
| PC -> QT | AT&!AF&BT&!BF&!EV | fall | 7.228 | 6.012 |
| EV -> QT | AT&!AF&BT&!BF&PC | rise | 12.780 | 10.250 |
| AT -> QF | !AF&!BT&BF&PC&EV | rise | 8.741 | 7.298 |
| AF -> QF | !AT&!BT&BF&PC&EV | rise | 9.352 | 7.648 |
| AF -> QF | !AT&BT&!BF&PC&EV | rise | 9.363 | 7.657 |
| BT -> QF | !AT&AF&!BF&PC&EV | rise | 11.777 | 9.512 |
| BF -> QF | !AT&AF&!BT&PC&EV | rise | 11.838 | 9.566 |
| BF -> QF | AT&!AF&!BT&PC&EV | rise | 10.615 | 8.641 |
| PC -> QF | !AT&AF&!BT&BF&!EV | fall | 8.631 | 7.295 |
| PC -> QF | !AT&AF&BT&!BF&!EV | fall | 8.633 | 7.295 |
| PC -> QF | AT&!AF&!BT&BF&!EV | fall | 8.464 | 7.147 |
| EV -> QF | !AT&AF&!BT&BF&PC | rise | 15.473 | 12.428 |
| EV -> QF | !AT&AF&BT&!BF&PC | rise | 15.487 | 12.441 |
| EV -> QF | AT&!AF&!BT&BF&PC | rise | 14.232 | 11.459 |

## Leakage

| state (when) | leakage typ (pW) | leakage slow (pW) |
| --- | --- | --- |
| !AT&AF&!BT&BF&PC&EV | 297.87 | 1076.63 |
| !AT&AF&!BT&BF&!PC&!EV | 199.40 | 1073.60 |
| !AT&AF&BT&!BF&PC&EV | 312.53 | 1171.82 |
| !AT&AF&BT&!BF&!PC&!EV | 199.40 | 1073.60 |
| AT&!AF&!BT&BF&PC&EV | 286.59 | 1155.25 |
| AT&!AF&!BT&BF&!PC&!EV | 199.40 | 1073.60 |
| AT&!AF&BT&!BF&PC&EV | 310.29 | 1313.17 |
| AT&!AF&BT&!BF&!PC&!EV | 199.40 | 1073.60 |
| mean (cell_leakage_power) | 250.61 | 1126.41 |

## Run

- Command: `python3 -m iltri.datasheet --commit`
- Figures read at 0.0966 ns and 0.0234 pF from: typ: `lib/iltri_typ_1p20V_25C.lib` (library iltri_typ_1p20V_25C); slow: `lib/iltri_slow_1p08V_125C.lib` (library iltri_slow_1p08V_125C)
- Made from these files (SHA-256, first 16 hex digits):

| file | sha256 |
| --- | --- |
| `cells/iltri_slg_and2_x1/iltri_slg_and2_x1.py` | 9c0798b52e50ee80 |
| `cells/iltri_slg_and2_x1/iltri_slg_and2_x1.stick` | ef53c7ef41c39cb5 |
| `cells/iltri_slg_and2_x1/iltri_slg_and2_x1.cdl` | fef6238bf756f9c8 |
| `cells/iltri_slg_and2_x1/iltri_slg_and2_x1.lef` | dfb67ecab38eb34c |
| `lib/iltri_typ_1p20V_25C.lib` | 1425c3c40e48ba25 |
| `lib/iltri_slow_1p08V_125C.lib` | eeadd7e78dc14fd2 |

- What the Liberty files record of the run that made them:
  - typ: regenerate with: python3 -m iltri.char --commit
  - typ: Netlist: iltri_slg_and2_x1: extracted netlist (Magic, C only, RC corner nom), pre_layout=0.
  - typ: generation date: not recorded in the Liberty file
  - slow: regenerate with: python3 -m iltri.char --commit
  - slow: Netlist: iltri_slg_and2_x1: extracted netlist (Magic, C only, RC corner max), pre_layout=0.
  - slow: generation date: not recorded in the Liberty file
