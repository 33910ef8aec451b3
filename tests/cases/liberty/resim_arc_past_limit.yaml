# Deliberate test bug: copies of the Liberty file with the whole EV->QT delay
# table scaled so that its interpolated value at the re-simulated point lies
# 1 % past the resim limit, once too fast and once too slow; both must fail,
# and the same scaling 1 % inside the limit must pass.
check: resim_limit
target: {cell: iltri_slg_and2_x1, pin: QT, group: timing, related: EV, when: "AT&!AF&BT&!BF&PC", table: cell_rise}
past: 0.01
