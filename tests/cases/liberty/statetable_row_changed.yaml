# Deliberate test bug: a copy of the Liberty file whose statetable has one row
# changed: row 4 (S low, T high, P high) sets the guard G high where the cell
# clears it (a stale acknowledge would then start the next precharge). The
# independent re-simulation of the state changes must catch it.
check: resim
target: {cell: iltri_stagectl_x1, statetable: true}
op: {statetable_row: {row: 4, was: "L H : H - : L L", to: "L H : H - : L H"}}
