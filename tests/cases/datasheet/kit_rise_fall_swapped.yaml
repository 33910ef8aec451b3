# Deliberate test bug: a copy of the kit's typical Liberty file with the
# cell_rise and cell_fall tables of sg13g2_inv_1 swapped; the reader check
# against the known sg13g2_inv_1 figures and the self-ratio check must catch it.
check: kit
target: {cell: sg13g2_inv_1, pin: Y, group: timing, related: A, when: ""}
op: {swap_tables: [cell_rise, cell_fall]}
