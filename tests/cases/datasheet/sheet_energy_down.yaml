# Deliberate test bug: a copy of a committed datasheet with one internal energy
# lowered by one unit of its last printed digit; the sheet check must catch it.
check: sheet
cell: iltri_slg_and2_x1
op: {shift: {section: energy, arc: "PC -> QT", column: "energy slow (fJ)", units: -1}}
