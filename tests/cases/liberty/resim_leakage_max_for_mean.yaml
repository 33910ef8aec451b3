# Deliberate test bug: a copy of the Liberty file whose cell_leakage_power is
# the greatest of the state leakages instead of their mean; the independent
# re-simulation must catch it.
check: resim
target: {cell: iltri_slg_and2_x1, attr: cell_leakage_power}
op: {leakage_extreme: max}
