# Deliberate test bug: applied by the LEF test to a copy of the committed LEF of
# the cell named below, it deletes the input pin's ANTENNAGATEAREA statement. The
# LEF check (antenna areas equal the layout's) must fail on that pin.
cell: iltri_inv_x1
patch: {op: antenna_drop, pin: A, statement: ANTENNAGATEAREA}
expect: fail
expect_text: "iltri_inv_x1.A: ANTENNAGATEAREA none"
