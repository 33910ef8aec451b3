# Deliberate test bug: a copy of a committed datasheet with the area raised by
# one unit of its last printed digit; the sheet check must catch it.
check: sheet
cell: iltri_tap
op: {shift_area: 1}
