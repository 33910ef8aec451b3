# Deliberate test bug: a copy of a committed datasheet whose slowest-arc line
# for the slow corner names the second-slowest arc (with that arc's own,
# correct delay); the sheet check must catch it.
check: sheet
cell: iltri_slg_and2_x1
op: {slowest_second: slow}
