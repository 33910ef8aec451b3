# Deliberate test bug: a copy of the Liberty file with the rise capacitance of
# input EV doubled; the independent re-simulation must catch it.
check: resim
target: {cell: iltri_slg_and2_x1, pin: EV, attr: rise_capacitance}
op: {scale: 2.0}
