# iltri_buf_x2

Iltri datasheet (Iltri specification, section 3.6), written by `python3 -m iltri.datasheet --commit`; do not edit. Every figure is read from the committed Liberty files named under "Run".

## Function

Buffer, X = A, two stages, output stage 2 fingers (NMOS 1.48 um, PMOS 2.24 um).

State table, from the cell's functional vectors (Iltri specification, section 4.3); `hold`: the output keeps its previous value.

| A | X |
| --- | --- |
| 0 | 0 |
| 1 | 1 |

## Layout

- Area (Liberty, typ and slow): 12.0960 um2
- prBoundary: 2.4 um x 5.04 um; LEF SIZE 2.4 BY 5.04
- Transistors (committed CDL): 6 (sg13_lv_nmos 3, sg13_lv_pmos 3)

![layout of iltri_buf_x2](../../build/datasheets/iltri_buf_x2.png)

Picture: `build/datasheets/iltri_buf_x2.png` (a build product, not committed), made by `python3 -m iltri.datasheet` from the built GDS (`python3 -m iltri.layout --png`).

## Pins

| pin | direction | LEF direction, use | capacitance typ (fF) | capacitance slow (fF) |
| --- | --- | --- | --- | --- |
| A | input | input signal | 3.364 | 3.300 |
| X | output | output signal | - | - |
| VDD | power | inout power | - | - |
| VSS | ground | inout ground | - | - |

## Timing at 0.0966 ns input transition and 0.0468 pF load

Bilinear interpolation in the Liberty tables at (0.0966 ns, 0.0468 pF), index points of the cell's own 7x7 tables (section 5). Delay 50 % to 50 %, transition 20 % to 80 %; `when`: the state of the other pins.

| arc | when | output edge | delay typ (ps) | delay slow (ps) | transition typ (ps) | transition slow (ps) |
| --- | --- | --- | --- | --- | --- | --- |
| A -> X | - | rise | 147.91 | 217.81 | 102.06 | 157.82 |
| A -> X | - | fall | 142.70 | 211.59 | 79.49 | 130.35 |

- Slowest arc, typ: 147.91 ps, A -> X rise when -
- Slowest arc, slow: 217.81 ps, A -> X rise when -

## Internal energy

Internal energy per transition (the Liberty's internal_power tables, pJ shown as fJ; its definition is in the Liberty header), at the same point; one entry per switching event, on the output that carries it.

| arc | when | output edge | energy typ (fJ) | energy slow (fJ) |
| --- | --- | --- | --- | --- |
| A -> X | - | rise | 8.985 | 7.369 |
| A -> X | - | fall | 8.867 | 7.244 |

## Leakage

| state (when) | leakage typ (pW) | leakage slow (pW) |
| --- | --- | --- |
| A | 153.48 | 738.57 |
| !A | 194.51 | 1081.89 |
| mean (cell_leakage_power) | 173.99 | 910.23 |

## Run

- Command: `python3 -m iltri.datasheet --commit`
- Figures read at 0.0966 ns and 0.0468 pF from: typ: `lib/iltri_typ_1p20V_25C.lib` (library iltri_typ_1p20V_25C); slow: `lib/iltri_slow_1p08V_125C.lib` (library iltri_slow_1p08V_125C)
- Made from these files (SHA-256, first 16 hex digits):

| file | sha256 |
| --- | --- |
| `cells/iltri_buf_x2/iltri_buf_x2.py` | b548a723585fc758 |
| `cells/iltri_buf_x2/iltri_buf_x2.stick` | c340f552be03d1b3 |
| `cells/iltri_buf_x2/iltri_buf_x2.cdl` | 3fae0b3e37292517 |
| `cells/iltri_buf_x2/iltri_buf_x2.lef` | f438e2e3565fd91d |
| `lib/iltri_typ_1p20V_25C.lib` | 798a4c9cbfa0de9c |
| `lib/iltri_slow_1p08V_125C.lib` | ab75b02af59ba11e |

- What the Liberty files record of the run that made them:
  - typ: regenerate with: python3 -m iltri.char --commit
  - typ: Netlist: iltri_buf_x2: extracted netlist (Magic, C only, RC corner nom), pre_layout=0.
  - typ: generation date: not recorded in the Liberty file
  - slow: regenerate with: python3 -m iltri.char --commit
  - slow: Netlist: iltri_buf_x2: extracted netlist (Magic, C only, RC corner max), pre_layout=0.
  - slow: generation date: not recorded in the Liberty file
