# Deliberate test bug: a copy of the Liberty file without the timing group
# from EV to the dynamic node XF (code A=0, B=0); the dynamic-cell check must
# catch it.
check: dynamic
target: {cell: iltri_slg_and2_x1, pin: XF, group: timing, related: EV, when: "!AT&AF&!BT&BF&PC"}
op: {remove_group: true}
