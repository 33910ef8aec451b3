# Deliberate test bug: applied by the LEF test to a copy of the committed LEF of
# the cell named below, it takes 1 nm2 (0.000001 um2, the smallest step the LEF
# writes) from the QT pin's ANTENNADIFFAREA. The LEF check compares the antenna
# areas with the layout's exactly, so it must fail on that pin.
cell: iltri_slg_and2_x1
patch: {op: antenna_add, pin: QT, statement: ANTENNADIFFAREA, nm2: -1}
expect: fail
expect_text: "iltri_slg_and2_x1.QT: ANTENNADIFFAREA"
