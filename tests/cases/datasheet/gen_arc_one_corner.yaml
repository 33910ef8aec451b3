# Deliberate test bug: a copy of the slow Liberty file with one whole timing
# group removed, so that the arc exists at one corner only; generating the
# datasheet must fail.
check: generation
corner: slow
target: {cell: iltri_slg_and2_x1, pin: XF, group: timing, related: EV, when: "AT&!AF&!BT&BF&PC"}
op: {remove_group: true}
