# Deliberate test bug: applied by the LEF test to a copy of the committed LEF of
# the cell named below, it swaps the names of two pins of the same direction, so
# each pin's RECTs lie on the Metal1 of the other net. The pin-on-shape check
# (same net) must fail.
cell: iltri_slg_and2_x1
patch: {op: swap_pin_names, pins: [QT, QF]}
expect: fail
expect_text: "leaves the layout's Metal1 of net QT"
