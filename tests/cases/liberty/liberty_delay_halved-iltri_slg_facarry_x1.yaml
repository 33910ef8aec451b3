# Deliberate test bug: a copy of the Liberty file with one delay table halved
# (fault liberty_delay_halved, Iltri specification, section 4.9) on
# iltri_slg_facarry_x1; the independent re-simulation must catch it.
fault: liberty_delay_halved
check: resim
target: {cell: iltri_slg_facarry_x1, pin: QT, group: timing, related: EV, when: "AT&!AF&BT&!BF&CT&!CF&PC", table: cell_rise}
op: {scale: 0.5}
