# Deliberate test bug: a copy of the Liberty file without the timing group
# from data input AT to the dynamic node XT (AT rising in evaluate, B at 1);
# the dynamic-cell check (Iltri specification, section 3.5) must catch it.
check: dynamic
target: {cell: iltri_slg_and2_x1, pin: XT, group: timing, related: AT, when: "!AF&BT&!BF&PC&EV"}
op: {remove_group: true}
