# iltri_inv_x4

Iltri datasheet (Iltri specification, section 3.6), written by `python3 -m iltri.datasheet --commit`; do not edit. Every figure is read from the committed Liberty files named under "Run".

## Function

Inverter, Y = !A, 4 fingers (NMOS 2.96 um, PMOS 4.48 um in total).

State table, from the cell's functional vectors (Iltri specification, section 4.3); `hold`: the output keeps its previous value.

| A | Y |
| --- | --- |
| 0 | 1 |
| 1 | 0 |

## Layout

- Area (Liberty, typ and slow): 14.5152 um2
- prBoundary: 2.88 um x 5.04 um; LEF SIZE 2.88 BY 5.04
- Transistors (committed CDL): 8 (sg13_lv_nmos 4, sg13_lv_pmos 4)

![layout of iltri_inv_x4](../../build/datasheets/iltri_inv_x4.png)

Picture: `build/datasheets/iltri_inv_x4.png` (a build product, not committed), made by `python3 -m iltri.datasheet` from the built GDS (`python3 -m iltri.layout --png`).

## Pins

| pin | direction | LEF direction, use | capacitance typ (fF) | capacitance slow (fF) |
| --- | --- | --- | --- | --- |
| A | input | input signal | 11.664 | 11.294 |
| Y | output | output signal | - | - |
| VDD | power | inout power | - | - |
| VSS | ground | inout ground | - | - |

## Timing at 0.0966 ns input transition and 0.0936 pF load

Bilinear interpolation in the Liberty tables at (0.0966 ns, 0.0936 pF), index points of the cell's own 7x7 tables (section 5). Delay 50 % to 50 %, transition 20 % to 80 %; `when`: the state of the other pins.

| arc | when | output edge | delay typ (ps) | delay slow (ps) | transition typ (ps) | transition slow (ps) |
| --- | --- | --- | --- | --- | --- | --- |
| A -> Y | - | rise | 124.32 | 169.68 | 109.56 | 159.68 |
| A -> Y | - | fall | 114.80 | 158.67 | 89.26 | 131.83 |

- Slowest arc, typ: 124.32 ps, A -> Y rise when -
- Slowest arc, slow: 169.68 ps, A -> Y rise when -

## Internal energy

Internal energy per transition (the Liberty's internal_power tables, pJ shown as fJ; its definition is in the Liberty header), at the same point; one entry per switching event, on the output that carries it.

| arc | when | output edge | energy typ (fJ) | energy slow (fJ) |
| --- | --- | --- | --- | --- |
| A -> Y | - | rise | 5.505 | 4.704 |
| A -> Y | - | fall | 5.543 | 4.749 |

## Leakage

| state (when) | leakage typ (pW) | leakage slow (pW) |
| --- | --- | --- |
| A | 314.06 | 1899.95 |
| !A | 149.92 | 527.14 |
| mean (cell_leakage_power) | 231.99 | 1213.55 |

## Run

- Command: `python3 -m iltri.datasheet --commit`
- Figures read at 0.0966 ns and 0.0936 pF from: typ: `lib/iltri_typ_1p20V_25C.lib` (library iltri_typ_1p20V_25C); slow: `lib/iltri_slow_1p08V_125C.lib` (library iltri_slow_1p08V_125C)
- Made from these files (SHA-256, first 16 hex digits):

| file | sha256 |
| --- | --- |
| `cells/iltri_inv_x4/iltri_inv_x4.py` | 0508c3ae312af307 |
| `cells/iltri_inv_x4/iltri_inv_x4.stick` | d58e91ba4b3275df |
| `cells/iltri_inv_x4/iltri_inv_x4.cdl` | f7b45caa96b5155b |
| `cells/iltri_inv_x4/iltri_inv_x4.lef` | 09b912c807f5ec5b |
| `lib/iltri_typ_1p20V_25C.lib` | 798a4c9cbfa0de9c |
| `lib/iltri_slow_1p08V_125C.lib` | ab75b02af59ba11e |

- What the Liberty files record of the run that made them:
  - typ: regenerate with: python3 -m iltri.char --commit
  - typ: Netlist: iltri_inv_x4: extracted netlist (Magic, C only, RC corner nom), pre_layout=0.
  - typ: generation date: not recorded in the Liberty file
  - slow: regenerate with: python3 -m iltri.char --commit
  - slow: Netlist: iltri_inv_x4: extracted netlist (Magic, C only, RC corner max), pre_layout=0.
  - slow: generation date: not recorded in the Liberty file
