# Deliberate test bug: applied by the LEF test to a copy of the committed LEF of
# the cell named below, it adds 1 nm2 (0.000001 um2, the smallest step the LEF
# writes) to the X pin's ANTENNADIFFAREA. The LEF check compares the antenna areas
# with the layout's exactly, so it must fail on that pin.
cell: iltri_buf_x2
patch: {op: antenna_add, pin: X, statement: ANTENNADIFFAREA, nm2: 1}
expect: fail
expect_text: "iltri_buf_x2.X: ANTENNADIFFAREA"
