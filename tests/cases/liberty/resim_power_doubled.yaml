# Deliberate test bug: a copy of the Liberty file with one internal energy
# table doubled; the independent re-simulation must catch it.
check: resim
target: {cell: iltri_slg_and2_x1, pin: QT, group: internal_power, related: EV, when: "AT&!AF&BT&!BF&PC", table: rise_power}
op: {scale: 2.0}
