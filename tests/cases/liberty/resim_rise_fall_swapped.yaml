# Deliberate test bug: a copy of the Liberty file whose EV->QT arc carries its
# tables under the other output edge (cell_fall / fall_transition for a rising
# output); the independent re-simulation must catch it.
check: resim
target: {cell: iltri_slg_and2_x1, pin: QT, group: timing, related: EV, when: "AT&!AF&BT&!BF&PC"}
op: {rename: {cell_rise: cell_fall, rise_transition: fall_transition}}
