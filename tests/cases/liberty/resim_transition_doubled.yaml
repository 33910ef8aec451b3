# Deliberate test bug: a copy of the Liberty file with one transition table
# doubled; the independent re-simulation must catch it.
check: resim
target: {cell: iltri_slg_and2_x1, pin: QF, group: timing, related: AF, when: "!AT&BT&!BF&PC&EV", table: rise_transition}
op: {scale: 2.0}
