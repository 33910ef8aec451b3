# Deliberate test bug: a copy of a committed datasheet with the output edge of
# one timing row given as the other edge (rise and fall swapped); the sheet
# check must catch it.
check: sheet
cell: iltri_slg_and2_x1
op: {swap_edge: {section: timing, arc: "EV -> QT"}}
