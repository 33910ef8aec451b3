# Deliberate test bug: a copy of the typical Liberty file with one delay table
# removed; generating the datasheet must fail, not leave a blank.
check: generation
corner: typ
target: {cell: iltri_slg_and2_x1, pin: QT, group: timing, related: EV, when: "AT&!AF&BT&!BF&PC"}
op: {remove_table: cell_rise}
