# iltri_inv_x2

Iltri datasheet (Iltri specification, section 3.6), written by `python3 -m iltri.datasheet --commit`; do not edit. Every figure is read from the committed Liberty files named under "Run".

## Function

Inverter, Y = !A, 2 fingers (NMOS 1.48 um, PMOS 2.24 um in total).

State table, from the cell's functional vectors (Iltri specification, section 4.3); `hold`: the output keeps its previous value.

| A | Y |
| --- | --- |
| 0 | 1 |
| 1 | 0 |

## Layout

- Area (Liberty, typ and slow): 9.6768 um2
- prBoundary: 1.92 um x 5.04 um; LEF SIZE 1.92 BY 5.04
- Transistors (committed CDL): 4 (sg13_lv_nmos 2, sg13_lv_pmos 2)

![layout of iltri_inv_x2](../../build/datasheets/iltri_inv_x2.png)

Picture: `build/datasheets/iltri_inv_x2.png` (a build product, not committed), made by `python3 -m iltri.datasheet` from the built GDS (`python3 -m iltri.layout --png`).

## Pins

| pin | direction | LEF direction, use | capacitance typ (fF) | capacitance slow (fF) |
| --- | --- | --- | --- | --- |
| A | input | input signal | 5.983 | 5.775 |
| Y | output | output signal | - | - |
| VDD | power | inout power | - | - |
| VSS | ground | inout ground | - | - |

## Timing at 0.0966 ns input transition and 0.0468 pF load

Bilinear interpolation in the Liberty tables at (0.0966 ns, 0.0468 pF), index points of the cell's own 7x7 tables (section 5). Delay 50 % to 50 %, transition 20 % to 80 %; `when`: the state of the other pins.

| arc | when | output edge | delay typ (ps) | delay slow (ps) | transition typ (ps) | transition slow (ps) |
| --- | --- | --- | --- | --- | --- | --- |
| A -> Y | - | rise | 124.27 | 169.75 | 109.30 | 159.12 |
| A -> Y | - | fall | 115.00 | 159.38 | 89.36 | 132.43 |

- Slowest arc, typ: 124.27 ps, A -> Y rise when -
- Slowest arc, slow: 169.75 ps, A -> Y rise when -

## Internal energy

Internal energy per transition (the Liberty's internal_power tables, pJ shown as fJ; its definition is in the Liberty header), at the same point; one entry per switching event, on the output that carries it.

| arc | when | output edge | energy typ (fJ) | energy slow (fJ) |
| --- | --- | --- | --- | --- |
| A -> Y | - | rise | 2.844 | 2.436 |
| A -> Y | - | fall | 2.837 | 2.431 |

## Leakage

| state (when) | leakage typ (pW) | leakage slow (pW) |
| --- | --- | --- |
| A | 157.03 | 949.98 |
| !A | 74.96 | 263.57 |
| mean (cell_leakage_power) | 116.00 | 606.77 |

## Run

- Command: `python3 -m iltri.datasheet --commit`
- Figures read at 0.0966 ns and 0.0468 pF from: typ: `lib/iltri_typ_1p20V_25C.lib` (library iltri_typ_1p20V_25C); slow: `lib/iltri_slow_1p08V_125C.lib` (library iltri_slow_1p08V_125C)
- Made from these files (SHA-256, first 16 hex digits):

| file | sha256 |
| --- | --- |
| `cells/iltri_inv_x2/iltri_inv_x2.py` | c6972a33827a5318 |
| `cells/iltri_inv_x2/iltri_inv_x2.stick` | 6053ce6ad33ec8d5 |
| `cells/iltri_inv_x2/iltri_inv_x2.cdl` | 04a8fd775c15c50b |
| `cells/iltri_inv_x2/iltri_inv_x2.lef` | 38343e2e0c8e12aa |
| `lib/iltri_typ_1p20V_25C.lib` | 798a4c9cbfa0de9c |
| `lib/iltri_slow_1p08V_125C.lib` | ab75b02af59ba11e |

- What the Liberty files record of the run that made them:
  - typ: regenerate with: python3 -m iltri.char --commit
  - typ: Netlist: iltri_inv_x2: extracted netlist (Magic, C only, RC corner nom), pre_layout=0.
  - typ: generation date: not recorded in the Liberty file
  - slow: regenerate with: python3 -m iltri.char --commit
  - slow: Netlist: iltri_inv_x2: extracted netlist (Magic, C only, RC corner max), pre_layout=0.
  - slow: generation date: not recorded in the Liberty file
