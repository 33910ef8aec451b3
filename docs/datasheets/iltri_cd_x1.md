# iltri_cd_x1

Iltri datasheet (Iltri specification, section 3.6), written by `python3 -m iltri.datasheet --commit`; do not edit. Every figure is read from the committed Liberty files named under "Run".

## Function

PD-Hybrid completion detector, S = !(XT & XF): a static NAND2 on a DR-SLG gate's dynamic nodes (NMOS 0.42 um in series, PMOS 0.74 um in parallel).

State table, from the cell's functional vectors (Iltri specification, section 4.3); `hold`: the output keeps its previous value.

| XT | XF | S |
| --- | --- | --- |
| 0 | 0 | 1 |
| 0 | 1 | 1 |
| 1 | 0 | 1 |
| 1 | 1 | 0 |

## Layout

- Area (Liberty, typ and slow): 9.6768 um2
- prBoundary: 1.92 um x 5.04 um; LEF SIZE 1.92 BY 5.04
- Transistors (committed CDL): 4 (sg13_lv_nmos 2, sg13_lv_pmos 2)

![layout of iltri_cd_x1](../../build/datasheets/iltri_cd_x1.png)

Picture: `build/datasheets/iltri_cd_x1.png` (a build product, not committed), made by `python3 -m iltri.datasheet` from the built GDS (`python3 -m iltri.layout --png`).

## Pins

| pin | direction | LEF direction, use | capacitance typ (fF) | capacitance slow (fF) |
| --- | --- | --- | --- | --- |
| XT | input | input signal | 2.133 | 2.105 |
| XF | input | input signal | 2.048 | 2.003 |
| S | output | output signal | - | - |
| VDD | power | inout power | - | - |
| VSS | ground | inout ground | - | - |

## Timing at 0.0966 ns input transition and 0.0234 pF load

Bilinear interpolation in the Liberty tables at (0.0966 ns, 0.0234 pF), index points of the cell's own 7x7 tables (section 5). Delay 50 % to 50 %, transition 20 % to 80 %; `when`: the state of the other pins.

| arc | when | output edge | delay typ (ps) | delay slow (ps) | transition typ (ps) | transition slow (ps) |
| --- | --- | --- | --- | --- | --- | --- |
| XT -> S | XF | rise | 161.97 | 226.56 | 155.53 | 234.66 |
| XT -> S | XF | fall | 247.88 | 385.84 | 253.16 | 421.77 |
| XF -> S | XT | rise | 164.43 | 230.05 | 158.11 | 238.17 |
| XF -> S | XT | fall | 246.60 | 389.86 | 251.76 | 421.45 |

- Slowest arc, typ: 247.88 ps, XT -> S fall when XF
- Slowest arc, slow: 389.86 ps, XF -> S fall when XT

## Internal energy

Internal energy per transition (the Liberty's internal_power tables, pJ shown as fJ; its definition is in the Liberty header), at the same point; one entry per switching event, on the output that carries it.

| arc | when | output edge | energy typ (fJ) | energy slow (fJ) |
| --- | --- | --- | --- | --- |
| XT -> S | XF | rise | 1.361 | 1.162 |
| XT -> S | XF | fall | 1.628 | 1.408 |
| XF -> S | XT | rise | 1.334 | 1.152 |
| XF -> S | XT | fall | 2.391 | 1.969 |

## Leakage

| state (when) | leakage typ (pW) | leakage slow (pW) |
| --- | --- | --- |
| XT&XF | 100.07 | 625.61 |
| !XT&XF | 31.43 | 63.36 |
| XT&!XF | 19.66 | 56.20 |
| mean (cell_leakage_power) | 50.39 | 248.39 |

## Run

- Command: `python3 -m iltri.datasheet --commit`
- Figures read at 0.0966 ns and 0.0234 pF from: typ: `lib/iltri_typ_1p20V_25C.lib` (library iltri_typ_1p20V_25C); slow: `lib/iltri_slow_1p08V_125C.lib` (library iltri_slow_1p08V_125C)
- Made from these files (SHA-256, first 16 hex digits):

| file | sha256 |
| --- | --- |
| `cells/iltri_cd_x1/iltri_cd_x1.py` | 74bb829fbc5ff528 |
| `cells/iltri_cd_x1/iltri_cd_x1.stick` | aed1bd3fda5ea032 |
| `cells/iltri_cd_x1/iltri_cd_x1.cdl` | 23f224dfdbd41e10 |
| `cells/iltri_cd_x1/iltri_cd_x1.lef` | 9781c5f9d3809821 |
| `lib/iltri_typ_1p20V_25C.lib` | 798a4c9cbfa0de9c |
| `lib/iltri_slow_1p08V_125C.lib` | ab75b02af59ba11e |

- What the Liberty files record of the run that made them:
  - typ: regenerate with: python3 -m iltri.char --commit
  - typ: Netlist: iltri_cd_x1: extracted netlist (Magic, C only, RC corner nom), pre_layout=0.
  - typ: generation date: not recorded in the Liberty file
  - slow: regenerate with: python3 -m iltri.char --commit
  - slow: Netlist: iltri_cd_x1: extracted netlist (Magic, C only, RC corner max), pre_layout=0.
  - slow: generation date: not recorded in the Liberty file
