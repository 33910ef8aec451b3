# Deliberate test bug: a copy of the kit's typical Liberty file with the
# cell_fall table of sg13g2_inv_1 removed; the comparison must fail, not
# leave a blank ratio.
check: kit_error
target: {cell: sg13g2_inv_1, pin: Y, group: timing, related: A, when: ""}
op: {remove_table: cell_fall}
