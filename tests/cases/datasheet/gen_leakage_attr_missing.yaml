# Deliberate test bug: a copy of the typical Liberty file without a cell's
# cell_leakage_power; generating the datasheet must fail.
check: generation
corner: typ
target: {cell: iltri_fill1}
op: {remove_attr: cell_leakage_power}
