# Deliberate test bug: a copy of the slow Liberty file with one transition
# table removed (its delay table kept); generating the datasheet must fail.
check: generation
corner: slow
target: {cell: iltri_slg_and2_x1, pin: XT, group: timing, related: PC, when: "AT&!AF&BT&!BF&!EV"}
op: {remove_table: rise_transition}
