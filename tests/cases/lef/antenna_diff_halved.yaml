# Deliberate test bug: applied by the LEF test to a copy of the committed LEF of
# the cell named below, it halves the output pin's ANTENNADIFFAREA. The LEF check
# (antenna areas equal the layout's) must fail on that pin.
cell: iltri_buf_x2
patch: {op: antenna_scale, pin: X, statement: ANTENNADIFFAREA, factor: 0.5}
expect: fail
expect_text: "iltri_buf_x2.X: ANTENNADIFFAREA"
