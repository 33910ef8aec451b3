# Deliberate test bug: a copy of the Liberty file whose dynamic node XT says a
# max_capacitance one step of the sixth significant digit below the stated
# load (the test repeats it on XF alone); the dynamic-cell check must catch it.
check: dynamic
target: {cell: iltri_slg_and2_x1, pin: XT}
op: {maxcap_step: -1}
