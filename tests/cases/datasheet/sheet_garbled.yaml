# Deliberate test bug: a copy of a committed datasheet cut short in the middle
# of a table row; the sheet check must fail on it, not pass what is left.
check: sheet
cell: iltri_slg_and2_x1
op: {cut_fraction: 0.45}
