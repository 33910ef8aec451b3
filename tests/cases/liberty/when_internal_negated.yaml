# Deliberate test bug: a copy of the Liberty file in which the T->PC arc's
# condition names the guard negated (S&!G instead of S&G; its sdf_cond to
# match): PC does not switch in that state. The independent re-simulation of
# each arc's condition must catch it.
check: resim
target: {cell: iltri_stagectl_x1, pin: PC, group: timing, related: T, when: "S&G"}
op: {set: {when: "S&!G", sdf_cond: "S == 1'b1 && G == 1'b0"}}
