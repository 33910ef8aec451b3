# Deliberate test bug: a copy of the Liberty file with one delay table of
# iltri_inv_x2 halved (fault liberty_delay_halved, Iltri specification, section
# 4.9); the independent re-simulation must catch it.
fault: liberty_delay_halved
check: resim
target: {cell: iltri_inv_x2, pin: Y, group: timing, related: A, when: null, table: cell_fall}
op: {scale: 0.5}
