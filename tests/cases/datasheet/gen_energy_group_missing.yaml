# Deliberate test bug: a copy of the typical Liberty file with one whole
# internal_power group removed (an arc left without its energy); generating
# the datasheet must fail.
check: generation
corner: typ
target: {cell: iltri_slg_and2_x1, pin: QT, group: internal_power, related: AT, when: "!AF&BT&!BF&PC&EV"}
op: {remove_group: true}
