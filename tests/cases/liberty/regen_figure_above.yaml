# Deliberate test bug: a committed copy with one delay figure raised just past
# the regeneration limit (1.01 times the larger of regen_rel and regen_abs_ps
# away from the regenerated value); the regeneration check must catch it.
check: regen
target: {cell: iltri_slg_and2_x1, pin: QF, group: timing, related: PC, when: "AT&!AF&!BT&BF&!EV", table: cell_fall}
op: {shift_one: {row: 2, col: 3, times_limit: 1.01}}
