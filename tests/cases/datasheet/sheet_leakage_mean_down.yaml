# Deliberate test bug: a copy of a committed datasheet with the mean leakage
# lowered by one unit of its last printed digit; the sheet check must catch it.
check: sheet
cell: iltri_slg_and2_x1
op: {shift: {section: leakage, arc: "mean (cell_leakage_power)", column: "leakage slow (pW)", units: -1}}
