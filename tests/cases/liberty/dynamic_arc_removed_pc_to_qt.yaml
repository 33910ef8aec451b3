# Deliberate test bug: a copy of the Liberty file without the timing group
# from PC to the output QT (code A=1, B=1); the dynamic-cell check must catch
# it.
check: dynamic
target: {cell: iltri_slg_and2_x1, pin: QT, group: timing, related: PC, when: "AT&!AF&BT&!BF&!EV"}
op: {remove_group: true}
