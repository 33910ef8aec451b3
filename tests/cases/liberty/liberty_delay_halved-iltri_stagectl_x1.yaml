# Deliberate test bug: a copy of the Liberty file with one delay table halved
# (fault liberty_delay_halved, Iltri specification, section 4.9): the stage
# controller's T->PC fall under its condition on the guard G; the independent
# re-simulation must catch it.
fault: liberty_delay_halved
check: resim
target: {cell: iltri_stagectl_x1, pin: PC, group: timing, related: T, when: "S&G", table: cell_fall}
op: {scale: 0.5}
