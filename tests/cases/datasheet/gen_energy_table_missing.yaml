# Deliberate test bug: a copy of the slow Liberty file with one energy table
# removed; generating the datasheet must fail, not leave a blank.
check: generation
corner: slow
target: {cell: iltri_slg_and2_x1, pin: QF, group: internal_power, related: PC, when: "!AT&AF&BT&!BF&!EV"}
op: {remove_table: fall_power}
