# Deliberate test bug: a copy of the Liberty file whose dynamic node XT has no
# max_capacitance; the dynamic-cell check must catch it.
check: dynamic
target: {cell: iltri_slg_and2_x1, pin: XT}
op: {remove_attr: max_capacitance}
