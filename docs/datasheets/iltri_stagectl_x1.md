# iltri_stagectl_x1

Iltri datasheet (Iltri specification, section 3.6), written by `python3 -m iltri.datasheet --commit`; do not edit. Every figure is read from the committed Liberty files named under "Run".

## Function

PD-Hybrid stage controller: EV = !S; PC = !P, the precharge state P set by S, T and the stale-acknowledge guard G, cleared by S low (Table 3.2 with held precharge).

State table (the Liberty's statetable; inputs S, T, held internal nodes P, G): L low, H high, `-` any, N no change; a next state is applied until the nodes settle. Checked on the extracted cell from every state it reaches by the independent re-simulation (Iltri specification, section 4.4).

| S | T | P | G | P next | G next |
| --- | --- | --- | --- | --- | --- |
| L | L | L | - | L | H |
| L | L | H | - | L | H |
| L | H | L | - | L | N |
| L | H | H | - | L | L |
| H | L | L | - | N | H |
| H | L | H | - | N | L |
| H | H | L | H | H | L |
| H | H | L | L | N | N |
| H | H | H | - | N | L |

- Output PC = !P (state_function)
- Output EV = !S (function)

## Layout

- Area (Liberty, typ and slow): 38.7072 um2
- prBoundary: 7.68 um x 5.04 um; LEF SIZE 7.68 BY 5.04
- Transistors (committed CDL): 20 (sg13_lv_nmos 10, sg13_lv_pmos 10)

![layout of iltri_stagectl_x1](../../build/datasheets/iltri_stagectl_x1.png)

Picture: `build/datasheets/iltri_stagectl_x1.png` (a build product, not committed), made by `python3 -m iltri.datasheet` from the built GDS (`python3 -m iltri.layout --png`).

## Pins

| pin | direction | LEF direction, use | capacitance typ (fF) | capacitance slow (fF) |
| --- | --- | --- | --- | --- |
| S | input | input signal | 3.483 | 3.432 |
| T | input | input signal | 3.465 | 3.369 |
| PC | output | output signal | - | - |
| EV | output | output signal | - | - |
| VDD | power | inout power | - | - |
| VSS | ground | inout ground | - | - |

## Timing at 0.0966 ns input transition and 0.0234 pF load

Bilinear interpolation in the Liberty tables at (0.0966 ns, 0.0234 pF), index points of the cell's own 7x7 tables (section 5). Delay 50 % to 50 %, transition 20 % to 80 %; `when`: the state of the other pins and of the held internal nodes before the edge.

| arc | when | output edge | delay typ (ps) | delay slow (ps) | transition typ (ps) | transition slow (ps) |
| --- | --- | --- | --- | --- | --- | --- |
| S -> PC | P&!T | rise | 191.26 | 272.99 | 195.12 | 300.95 |
| S -> PC | P&T | rise | 191.25 | 272.92 | 195.64 | 301.18 |
| S -> PC | T&G | fall | 257.30 | 399.80 | 268.71 | 445.53 |
| T -> PC | S&G | fall | 264.63 | 416.67 | 268.06 | 445.78 |
| S -> EV | - | rise | 176.21 | 248.93 | 175.98 | 268.10 |
| S -> EV | - | fall | 163.06 | 237.90 | 144.19 | 231.26 |

- Slowest arc, typ: 264.63 ps, T -> PC fall when S&G
- Slowest arc, slow: 416.67 ps, T -> PC fall when S&G

## Internal energy

Internal energy per transition (the Liberty's internal_power tables, pJ shown as fJ; its definition is in the Liberty header), at the same point; one entry per switching event, on the output that carries it.

| arc | when | output edge | energy typ (fJ) | energy slow (fJ) |
| --- | --- | --- | --- | --- |
| S -> PC | P&!T | rise | 15.629 | 12.945 |
| S -> PC | P&T | rise | 9.147 | 7.663 |
| S -> PC | T&G | fall | 16.617 | 13.623 |
| T -> PC | S&G | fall | 16.135 | 13.177 |
| S -> EV | - | rise | 9.041 | 7.681 |
| S -> EV | - | fall | 1.659 | 1.492 |

## Leakage

| state (when) | leakage typ (pW) | leakage slow (pW) |
| --- | --- | --- |
| S&!T&!P&G | 238.50 | 1043.16 |
| !S&T&!P&!G | 199.78 | 1011.23 |
| S&T&P&!G | 259.95 | 1111.06 |
| !S&!T&!P&G | 204.58 | 729.34 |
| mean (cell_leakage_power) | 225.70 | 973.70 |

## Run

- Command: `python3 -m iltri.datasheet --commit`
- Figures read at 0.0966 ns and 0.0234 pF from: typ: `lib/iltri_typ_1p20V_25C.lib` (library iltri_typ_1p20V_25C); slow: `lib/iltri_slow_1p08V_125C.lib` (library iltri_slow_1p08V_125C)
- Made from these files (SHA-256, first 16 hex digits):

| file | sha256 |
| --- | --- |
| `cells/iltri_stagectl_x1/iltri_stagectl_x1.py` | e59d59c31a174fc6 |
| `cells/iltri_stagectl_x1/iltri_stagectl_x1.stick` | 1de7c04276ee585a |
| `cells/iltri_stagectl_x1/iltri_stagectl_x1.cdl` | 8fcbddb729b09491 |
| `cells/iltri_stagectl_x1/iltri_stagectl_x1.lef` | d750beab4e9403d8 |
| `lib/iltri_typ_1p20V_25C.lib` | 798a4c9cbfa0de9c |
| `lib/iltri_slow_1p08V_125C.lib` | ab75b02af59ba11e |

- What the Liberty files record of the run that made them:
  - typ: regenerate with: python3 -m iltri.char --commit
  - typ: Netlist: iltri_stagectl_x1: extracted netlist (Magic, C only, RC corner nom), pre_layout=0.
  - typ: generation date: not recorded in the Liberty file
  - slow: regenerate with: python3 -m iltri.char --commit
  - slow: Netlist: iltri_stagectl_x1: extracted netlist (Magic, C only, RC corner max), pre_layout=0.
  - slow: generation date: not recorded in the Liberty file
