# Deliberate test bug: a copy of the Liberty file with one delay table of
# iltri_cd_x1 halved (fault liberty_delay_halved, Iltri specification, section
# 4.9); the independent re-simulation must catch it.
fault: liberty_delay_halved
check: resim
target: {cell: iltri_cd_x1, pin: S, group: timing, related: XT, when: "XF", table: cell_fall}
op: {scale: 0.5}
