# Deliberate test bug: a copy of the Liberty file without the timing group
# from data input BF to the output QF (BF rising in evaluate, A at 1); the
# dynamic-cell check must catch it.
check: dynamic
target: {cell: iltri_slg_and2_x1, pin: QF, group: timing, related: BF, when: "AT&!AF&!BT&PC&EV"}
op: {remove_group: true}
