# Deliberate test bug: a committed copy with one delay figure lowered just past
# the regeneration limit; the regeneration check must catch it.
check: regen
target: {cell: iltri_slg_and2_x1, pin: QF, group: timing, related: PC, when: "AT&!AF&!BT&BF&!EV", table: cell_fall}
op: {shift_one: {row: 2, col: 3, times_limit: -1.01}}
