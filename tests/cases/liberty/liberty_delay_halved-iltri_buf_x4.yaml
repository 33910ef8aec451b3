# Deliberate test bug: a copy of the Liberty file with one delay table of
# iltri_buf_x4 halved (fault liberty_delay_halved, Iltri specification, section
# 4.9); the independent re-simulation must catch it.
fault: liberty_delay_halved
check: resim
target: {cell: iltri_buf_x4, pin: X, group: timing, related: A, when: null, table: cell_fall}
op: {scale: 0.5}
