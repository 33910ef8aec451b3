# Deliberate test bug: a copy of the Liberty file whose dynamic node XF says
# max_capacitance 0.3 pF (the template's last load point); the dynamic-cell
# check must catch it.
check: dynamic
target: {cell: iltri_slg_and2_x1, pin: XF}
op: {set: {max_capacitance: "0.3"}}
