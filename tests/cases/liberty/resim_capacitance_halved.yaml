# Deliberate test bug: a copy of the Liberty file with the fall capacitance of
# input PC halved; the independent re-simulation must catch it.
check: resim
target: {cell: iltri_slg_and2_x1, pin: PC, attr: fall_capacitance}
op: {scale: 0.5}
