# Deliberate test bug: applied by the LEF test to a copy of the committed LEF of
# the cell named below, it doubles one output pin's ANTENNADIFFAREA. The LEF check
# (antenna areas equal the layout's) must fail on that pin.
cell: iltri_slg_and2_x1
patch: {op: antenna_scale, pin: XF, statement: ANTENNADIFFAREA, factor: 2.0}
expect: fail
expect_text: "iltri_slg_and2_x1.XF: ANTENNADIFFAREA"
