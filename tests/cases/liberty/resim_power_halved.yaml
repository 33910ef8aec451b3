# Deliberate test bug: a copy of the Liberty file with one internal energy
# table halved; the independent re-simulation must catch it.
check: resim
target: {cell: iltri_slg_and2_x1, pin: QF, group: internal_power, related: PC, when: "!AT&AF&!BT&BF&!EV", table: fall_power}
op: {scale: 0.5}
