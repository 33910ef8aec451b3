# iltri_buf_x4

Iltri datasheet (Iltri specification, section 3.6), written by `python3 -m iltri.datasheet --commit`; do not edit. Every figure is read from the committed Liberty files named under "Run".

## Function

Buffer, X = A, two stages, output stage 4 fingers (NMOS 2.96 um, PMOS 4.48 um).

State table, from the cell's functional vectors (Iltri specification, section 4.3); `hold`: the output keeps its previous value.

| A | X |
| --- | --- |
| 0 | 0 |
| 1 | 1 |

## Layout

- Area (Liberty, typ and slow): 16.9344 um2
- prBoundary: 3.36 um x 5.04 um; LEF SIZE 3.36 BY 5.04
- Transistors (committed CDL): 10 (sg13_lv_nmos 5, sg13_lv_pmos 5)

![layout of iltri_buf_x4](../../build/datasheets/iltri_buf_x4.png)

Picture: `build/datasheets/iltri_buf_x4.png` (a build product, not committed), made by `python3 -m iltri.datasheet` from the built GDS (`python3 -m iltri.layout --png`).

## Pins

| pin | direction | LEF direction, use | capacitance typ (fF) | capacitance slow (fF) |
| --- | --- | --- | --- | --- |
| A | input | input signal | 3.371 | 3.329 |
| X | output | output signal | - | - |
| VDD | power | inout power | - | - |
| VSS | ground | inout ground | - | - |

## Timing at 0.0966 ns input transition and 0.0936 pF load

Bilinear interpolation in the Liberty tables at (0.0966 ns, 0.0936 pF), index points of the cell's own 7x7 tables (section 5). Delay 50 % to 50 %, transition 20 % to 80 %; `when`: the state of the other pins.

| arc | when | output edge | delay typ (ps) | delay slow (ps) | transition typ (ps) | transition slow (ps) |
| --- | --- | --- | --- | --- | --- | --- |
| A -> X | - | rise | 171.71 | 251.19 | 104.59 | 161.94 |
| A -> X | - | fall | 171.75 | 251.64 | 85.36 | 138.95 |

- Slowest arc, typ: 171.75 ps, A -> X fall when -
- Slowest arc, slow: 251.64 ps, A -> X fall when -

## Internal energy

Internal energy per transition (the Liberty's internal_power tables, pJ shown as fJ; its definition is in the Liberty header), at the same point; one entry per switching event, on the output that carries it.

| arc | when | output edge | energy typ (fJ) | energy slow (fJ) |
| --- | --- | --- | --- | --- |
| A -> X | - | rise | 15.890 | 12.931 |
| A -> X | - | fall | 15.753 | 12.815 |

## Leakage

| state (when) | leakage typ (pW) | leakage slow (pW) |
| --- | --- | --- |
| A | 228.44 | 1002.15 |
| !A | 351.54 | 2031.88 |
| mean (cell_leakage_power) | 289.99 | 1517.01 |

## Run

- Command: `python3 -m iltri.datasheet --commit`
- Figures read at 0.0966 ns and 0.0936 pF from: typ: `lib/iltri_typ_1p20V_25C.lib` (library iltri_typ_1p20V_25C); slow: `lib/iltri_slow_1p08V_125C.lib` (library iltri_slow_1p08V_125C)
- Made from these files (SHA-256, first 16 hex digits):

| file | sha256 |
| --- | --- |
| `cells/iltri_buf_x4/iltri_buf_x4.py` | d1a253bf6c391565 |
| `cells/iltri_buf_x4/iltri_buf_x4.stick` | 6971aa55b6fc3669 |
| `cells/iltri_buf_x4/iltri_buf_x4.cdl` | f0efed6456daae85 |
| `cells/iltri_buf_x4/iltri_buf_x4.lef` | 2779666497c0b0b7 |
| `lib/iltri_typ_1p20V_25C.lib` | 798a4c9cbfa0de9c |
| `lib/iltri_slow_1p08V_125C.lib` | ab75b02af59ba11e |

- What the Liberty files record of the run that made them:
  - typ: regenerate with: python3 -m iltri.char --commit
  - typ: Netlist: iltri_buf_x4: extracted netlist (Magic, C only, RC corner nom), pre_layout=0.
  - typ: generation date: not recorded in the Liberty file
  - slow: regenerate with: python3 -m iltri.char --commit
  - slow: Netlist: iltri_buf_x4: extracted netlist (Magic, C only, RC corner max), pre_layout=0.
  - slow: generation date: not recorded in the Liberty file
