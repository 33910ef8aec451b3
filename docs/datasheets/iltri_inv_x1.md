# iltri_inv_x1

Iltri datasheet (Iltri specification, section 3.6), written by `python3 -m iltri.datasheet --commit`; do not edit. Every figure is read from the committed Liberty files named under "Run".

## Function

Inverter, Y = !A, 1 finger (NMOS 0.74 um, PMOS 1.12 um in total).

State table, from the cell's functional vectors (Iltri specification, section 4.3); `hold`: the output keeps its previous value.

| A | Y |
| --- | --- |
| 0 | 1 |
| 1 | 0 |

## Layout

- Area (Liberty, typ and slow): 7.2576 um2
- prBoundary: 1.44 um x 5.04 um; LEF SIZE 1.44 BY 5.04
- Transistors (committed CDL): 2 (sg13_lv_nmos 1, sg13_lv_pmos 1)

![layout of iltri_inv_x1](../../build/datasheets/iltri_inv_x1.png)

Picture: `build/datasheets/iltri_inv_x1.png` (a build product, not committed), made by `python3 -m iltri.datasheet` from the built GDS (`python3 -m iltri.layout --png`).

## Pins

| pin | direction | LEF direction, use | capacitance typ (fF) | capacitance slow (fF) |
| --- | --- | --- | --- | --- |
| A | input | input signal | 3.095 | 3.006 |
| Y | output | output signal | - | - |
| VDD | power | inout power | - | - |
| VSS | ground | inout ground | - | - |

## Timing at 0.0966 ns input transition and 0.0234 pF load

Bilinear interpolation in the Liberty tables at (0.0966 ns, 0.0234 pF), index points of the cell's own 7x7 tables (section 5). Delay 50 % to 50 %, transition 20 % to 80 %; `when`: the state of the other pins.

| arc | when | output edge | delay typ (ps) | delay slow (ps) | transition typ (ps) | transition slow (ps) |
| --- | --- | --- | --- | --- | --- | --- |
| A -> Y | - | rise | 125.07 | 171.32 | 110.31 | 161.16 |
| A -> Y | - | fall | 115.68 | 161.02 | 89.88 | 134.23 |

- Slowest arc, typ: 125.07 ps, A -> Y rise when -
- Slowest arc, slow: 171.32 ps, A -> Y rise when -

## Internal energy

Internal energy per transition (the Liberty's internal_power tables, pJ shown as fJ; its definition is in the Liberty header), at the same point; one entry per switching event, on the output that carries it.

| arc | when | output edge | energy typ (fJ) | energy slow (fJ) |
| --- | --- | --- | --- | --- |
| A -> Y | - | rise | 1.662 | 1.440 |
| A -> Y | - | fall | 1.700 | 1.473 |

## Leakage

| state (when) | leakage typ (pW) | leakage slow (pW) |
| --- | --- | --- |
| A | 78.51 | 475.00 |
| !A | 37.48 | 131.91 |
| mean (cell_leakage_power) | 58.00 | 303.45 |

## Run

- Command: `python3 -m iltri.datasheet --commit`
- Figures read at 0.0966 ns and 0.0234 pF from: typ: `lib/iltri_typ_1p20V_25C.lib` (library iltri_typ_1p20V_25C); slow: `lib/iltri_slow_1p08V_125C.lib` (library iltri_slow_1p08V_125C)
- Made from these files (SHA-256, first 16 hex digits):

| file | sha256 |
| --- | --- |
| `cells/iltri_inv_x1/iltri_inv_x1.py` | c8e12fb198b5b705 |
| `cells/iltri_inv_x1/iltri_inv_x1.stick` | 7ffaeaede5fd51d2 |
| `cells/iltri_inv_x1/iltri_inv_x1.cdl` | 3a72891fb7cd79ff |
| `cells/iltri_inv_x1/iltri_inv_x1.lef` | 882f7f08353f110f |
| `lib/iltri_typ_1p20V_25C.lib` | 798a4c9cbfa0de9c |
| `lib/iltri_slow_1p08V_125C.lib` | ab75b02af59ba11e |

- What the Liberty files record of the run that made them:
  - typ: regenerate with: python3 -m iltri.char --commit
  - typ: Netlist: iltri_inv_x1: extracted netlist (Magic, C only, RC corner nom), pre_layout=0.
  - typ: generation date: not recorded in the Liberty file
  - slow: regenerate with: python3 -m iltri.char --commit
  - slow: Netlist: iltri_inv_x1: extracted netlist (Magic, C only, RC corner max), pre_layout=0.
  - slow: generation date: not recorded in the Liberty file
