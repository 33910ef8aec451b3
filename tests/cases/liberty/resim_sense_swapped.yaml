# Deliberate test bug: a copy of the Liberty file with the timing_sense of the
# PC->QF arc inverted (positive_unate and negative_unate exchanged); the
# independent re-simulation must catch it.
check: resim
target: {cell: iltri_slg_and2_x1, pin: QF, group: timing, related: PC, when: "AT&!AF&!BT&BF&!EV"}
op: {flip_sense: true}
