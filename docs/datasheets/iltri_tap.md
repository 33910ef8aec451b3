# iltri_tap

Iltri datasheet (Iltri specification, section 3.6), written by `python3 -m iltri.datasheet --commit`; do not edit. Every figure is read from the committed Liberty files named under "Run".

## Function

Well tap: ntap to VDD under the VDD rail, ptap to VSS under the VSS rail.

No logic function (tap cell): no signal pins, no timing arcs.

## Layout

- Area (Liberty, typ and slow): 2.4192 um2
- prBoundary: 0.48 um x 5.04 um; LEF SIZE 0.48 BY 5.04
- Transistors (committed CDL): 0

![layout of iltri_tap](../../build/datasheets/iltri_tap.png)

Picture: `build/datasheets/iltri_tap.png` (a build product, not committed), made by `python3 -m iltri.datasheet` from the built GDS (`python3 -m iltri.layout --png`).

## Pins

| pin | direction | LEF direction, use | capacitance typ (fF) | capacitance slow (fF) |
| --- | --- | --- | --- | --- |
| VDD | power | inout power | - | - |
| VSS | ground | inout ground | - | - |

## Timing at 0.0966 ns input transition and 0.0234 pF load

No timing arcs in the Liberty files (no signal pins).

## Leakage

| state (when) | leakage typ (pW) | leakage slow (pW) |
| --- | --- | --- |
| mean (cell_leakage_power) | 0.00 | 0.00 |

## Run

- Command: `python3 -m iltri.datasheet --commit`
- Figures read at 0.0966 ns and 0.0234 pF from: typ: `lib/iltri_typ_1p20V_25C.lib` (library iltri_typ_1p20V_25C); slow: `lib/iltri_slow_1p08V_125C.lib` (library iltri_slow_1p08V_125C)
- Made from these files (SHA-256, first 16 hex digits):

| file | sha256 |
| --- | --- |
| `cells/iltri_tap/iltri_tap.py` | 3cfd0afbe5f892ce |
| `cells/iltri_tap/iltri_tap.stick` | 83817f279c547e1f |
| `cells/iltri_tap/iltri_tap.cdl` | a1e27765945d4e35 |
| `cells/iltri_tap/iltri_tap.lef` | 9ad77db940dbf018 |
| `lib/iltri_typ_1p20V_25C.lib` | 798a4c9cbfa0de9c |
| `lib/iltri_slow_1p08V_125C.lib` | ab75b02af59ba11e |

- What the Liberty files record of the run that made them:
  - typ: regenerate with: python3 -m iltri.char --commit
  - typ: generation date: not recorded in the Liberty file
  - slow: regenerate with: python3 -m iltri.char --commit
  - slow: generation date: not recorded in the Liberty file
