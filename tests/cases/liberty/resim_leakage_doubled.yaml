# Deliberate test bug: a copy of the Liberty file with the leakage of one state
# doubled; the independent re-simulation must catch it.
check: resim
target: {cell: iltri_slg_and2_x1, leakage_when: "AT&!AF&BT&!BF&PC&EV"}
op: {scale: 2.0}
