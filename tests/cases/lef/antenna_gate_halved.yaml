# Deliberate test bug: applied by the LEF test to a copy of the committed LEF of
# the cell named below, it halves the input pin's ANTENNAGATEAREA. The LEF check
# (antenna areas equal the layout's) must fail on that pin.
cell: iltri_inv_x2
patch: {op: antenna_scale, pin: A, statement: ANTENNAGATEAREA, factor: 0.5}
expect: fail
expect_text: "iltri_inv_x2.A: ANTENNAGATEAREA"
