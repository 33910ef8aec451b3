# Deliberate test bug: a committed copy with one table removed; the
# regeneration check must catch it.
check: regen
target: {cell: iltri_slg_and2_x1, pin: XT, group: timing, related: EV, when: "AT&!AF&BT&!BF&PC", table: fall_transition}
op: {remove: true}
