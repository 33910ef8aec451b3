# Deliberate test bug: a copy of the Liberty file with the rise and fall
# capacitance of input AT exchanged; the independent re-simulation must catch it.
check: resim
target: {cell: iltri_slg_and2_x1, pin: AT, attr: rise_capacitance}
op: {swap_attrs: [rise_capacitance, fall_capacitance]}
