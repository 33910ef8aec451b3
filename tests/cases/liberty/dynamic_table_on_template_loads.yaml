# Deliberate test bug: a copy of the Liberty file with one table of the
# dynamic node XT on the template's load points (up to 0.3 pF) instead of the
# detector index; the dynamic-cell check must catch it.
check: dynamic
target: {cell: iltri_slg_and2_x1, pin: XT, group: timing, related: EV, when: "AT&!AF&BT&!BF&PC", table: cell_fall}
op: {index_2_template: true}
