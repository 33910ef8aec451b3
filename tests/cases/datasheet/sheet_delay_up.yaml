# Deliberate test bug: a copy of a committed datasheet with one typical delay
# raised by one unit of its last printed digit; the sheet check must catch it.
check: sheet
cell: iltri_slg_and2_x1
op: {shift: {section: timing, arc: "EV -> QT", column: "delay typ (ps)", units: 1}}
