# Deliberate test bug: a copy of a committed datasheet with one slow-corner
# delay lowered by one unit of its last printed digit; the sheet check must catch it.
check: sheet
cell: iltri_slg_and2_x1
op: {shift: {section: timing, arc: "PC -> QF", column: "delay slow (ps)", units: -1}}
