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
| AF | input | input signal | 3.063 | 3.019 |
| BT | input | input signal | 2.463 | 2.396 |
| BF | input | input signal | 2.592 | 2.539 |
| PC | input | input signal | 1.935 | 1.896 |
| EV | input | input signal | 1.469 | 1.444 |
| QT | output | output signal | - | - |
| QF | output | output signal | - | - |
| XT | output | output signal | - | - |
| XF | output | output signal | - | - |
| VDD | power | inout power | - | - |
| VSS | ground | inout ground | - | - |

## Timing at 0.0966 ns input transition and 0.0234 pF load

Bilinear interpolation in the Liberty tables at (0.0966 ns, 0.0234 pF), index points of the specification's 5x5 tables (section 5). Delay 50 % to 50 %, transition 20 % to 80 %; `when`: the state of the other pins.

| arc | when | output edge | delay typ (ps) | delay slow (ps) | transition typ (ps) | transition slow (ps) |
| --- | --- | --- | --- | --- | --- | --- |
| AT -> QT | !AF&BT&!BF&PC&EV | rise | 174.50 | 263.05 | 106.28 | 164.66 |
| BT -> QT | AT&!AF&!BF&PC&EV | rise | 183.52 | 278.77 | 106.29 | 164.75 |
| PC -> QT | AT&!AF&BT&!BF&!EV | fall | 177.45 | 259.87 | 82.51 | 136.11 |
| EV -> QT | AT&!AF&BT&!BF&PC | rise | 200.93 | 305.13 | 106.00 | 164.62 |
| AT -> QF | !AF&!BT&BF&PC&EV | rise | 193.61 | 294.81 | 108.98 | 169.43 |
| AF -> QF | !AT&!BT&BF&PC&EV | rise | 204.99 | 311.53 | 111.14 | 172.25 |
| AF -> QF | !AT&BT&!BF&PC&EV | rise | 205.05 | 311.59 | 111.14 | 172.26 |
| BT -> QF | !AT&AF&!BF&PC&EV | rise | 209.76 | 322.37 | 110.79 | 172.34 |
| BF -> QF | !AT&AF&!BT&PC&EV | rise | 212.59 | 327.41 | 110.90 | 172.43 |
| BF -> QF | AT&!AF&!BT&PC&EV | rise | 203.19 | 312.52 | 108.99 | 169.50 |
| PC -> QF | !AT&AF&!BT&BF&!EV | fall | 198.32 | 292.01 | 84.63 | 139.37 |
| PC -> QF | !AT&AF&BT&!BF&!EV | fall | 198.39 | 292.11 | 84.65 | 139.40 |
| PC -> QF | AT&!AF&!BT&BF&!EV | fall | 191.80 | 282.94 | 84.35 | 138.92 |
| EV -> QF | !AT&AF&!BT&BF&PC | rise | 227.31 | 350.76 | 110.56 | 172.40 |
| EV -> QF | !AT&AF&BT&!BF&PC | rise | 227.38 | 350.89 | 110.56 | 172.41 |
| EV -> QF | AT&!AF&!BT&BF&PC | rise | 217.87 | 335.01 | 108.74 | 169.42 |
| PC -> XT | AT&!AF&BT&!BF&!EV | rise | 196.64 | 278.61 | 198.73 | 301.84 |
| EV -> XT | AT&!AF&BT&!BF&PC | fall | 243.06 | 377.92 | 234.17 | 383.67 |
| PC -> XF | !AT&AF&!BT&BF&!EV | rise | 207.98 | 296.44 | 213.42 | 325.89 |
| PC -> XF | !AT&AF&BT&!BF&!EV | rise | 208.02 | 296.50 | 213.47 | 325.97 |
| PC -> XF | AT&!AF&!BT&BF&!EV | rise | 202.94 | 289.01 | 209.37 | 319.89 |
| EV -> XF | !AT&AF&!BT&BF&PC | fall | 252.51 | 393.95 | 258.57 | 425.81 |
| EV -> XF | !AT&AF&BT&!BF&PC | fall | 252.58 | 394.09 | 258.58 | 425.83 |
| EV -> XF | AT&!AF&!BT&BF&PC | fall | 251.25 | 392.30 | 248.43 | 409.08 |

- Slowest arc, typ: 252.58 ps, EV -> XF fall when !AT&AF&BT&!BF&PC
- Slowest arc, slow: 394.09 ps, EV -> XF fall when !AT&AF&BT&!BF&PC

## Internal energy

Internal energy per transition (the Liberty's internal_power tables, pJ shown as fJ; its definition is in the Liberty header), at the same point; one entry per switching event, on the output that carries it.

| arc | when | output edge | energy typ (fJ) | energy slow (fJ) |
| --- | --- | --- | --- | --- |
| AT -> QT | !AF&BT&!BF&PC&EV | rise | 7.298 | 6.085 |
| BT -> QT | AT&!AF&!BF&PC&EV | rise | 9.184 | 7.447 |
| PC -> QT | AT&!AF&BT&!BF&!EV | fall | 7.270 | 6.042 |
| EV -> QT | AT&!AF&BT&!BF&PC | rise | 12.829 | 10.289 |
| AT -> QF | !AF&!BT&BF&PC&EV | rise | 8.742 | 7.298 |
| AF -> QF | !AT&!BT&BF&PC&EV | rise | 9.352 | 7.648 |
| AF -> QF | !AT&BT&!BF&PC&EV | rise | 9.364 | 7.657 |
| BT -> QF | !AT&AF&!BF&PC&EV | rise | 11.775 | 9.510 |
| BF -> QF | !AT&AF&!BT&PC&EV | rise | 11.834 | 9.564 |
| BF -> QF | AT&!AF&!BT&PC&EV | rise | 10.620 | 8.641 |
| PC -> QF | !AT&AF&!BT&BF&!EV | fall | 8.670 | 7.323 |
| PC -> QF | !AT&AF&BT&!BF&!EV | fall | 8.672 | 7.325 |
| PC -> QF | AT&!AF&!BT&BF&!EV | fall | 8.506 | 7.177 |
| EV -> QF | !AT&AF&!BT&BF&PC | rise | 15.486 | 12.436 |
| EV -> QF | !AT&AF&BT&!BF&PC | rise | 15.499 | 12.449 |
| EV -> QF | AT&!AF&!BT&BF&PC | rise | 14.246 | 11.465 |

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
| `cells/iltri_slg_and2_x1/iltri_slg_and2_x1.py` | a4060c5fd4271e70 |
| `cells/iltri_slg_and2_x1/iltri_slg_and2_x1.stick` | ef53c7ef41c39cb5 |
| `cells/iltri_slg_and2_x1/iltri_slg_and2_x1.cdl` | fef6238bf756f9c8 |
| `cells/iltri_slg_and2_x1/iltri_slg_and2_x1.lef` | dfb67ecab38eb34c |
| `lib/iltri_typ_1p20V_25C.lib` | 71e2936f9fe64b27 |
| `lib/iltri_slow_1p08V_125C.lib` | 4b8dc8dc319929a6 |

- What the Liberty files record of the run that made them:
  - typ: regenerate with: python3 -m iltri.char --commit
  - typ: Netlist: iltri_slg_and2_x1: extracted netlist (Magic, C only, RC corner nom), pre_layout=0.
  - typ: generation date: not recorded in the Liberty file
  - slow: regenerate with: python3 -m iltri.char --commit
  - slow: Netlist: iltri_slg_and2_x1: extracted netlist (Magic, C only, RC corner max), pre_layout=0.
  - slow: generation date: not recorded in the Liberty file
