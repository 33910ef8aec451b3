# Deliberate test bug: a committed copy with one pin capacitance raised 1.01
# times regen_rel; the regeneration check must catch it.
check: regen
target: {cell: iltri_slg_and2_x1, pin: AT, attr: rise_capacitance}
op: {scale_rel_limit: 1.01}
