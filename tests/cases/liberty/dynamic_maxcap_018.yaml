# Deliberate test bug: a copy of the Liberty file whose dynamic node XT says
# max_capacitance 0.18 pF (a load its tables do not assume); the dynamic-cell
# check must catch it.
check: dynamic
target: {cell: iltri_slg_and2_x1, pin: XT}
op: {set: {max_capacitance: "0.18"}}
