# Deliberate test bug: a copy of the Liberty file whose EV->QT internal energy
# table is filed under the other output edge (fall_power for a rising output);
# the independent re-simulation must catch it.
check: resim
target: {cell: iltri_slg_and2_x1, pin: QT, group: internal_power, related: EV, when: "AT&!AF&BT&!BF&PC"}
op: {rename: {rise_power: fall_power}}
