# Deliberate test bug: a copy of a committed datasheet with one energy row
# removed; the sheet check must catch the missing figure.
check: sheet
cell: iltri_slg_and2_x1
op: {delete_row: {section: energy, arc: "EV -> QF"}}
