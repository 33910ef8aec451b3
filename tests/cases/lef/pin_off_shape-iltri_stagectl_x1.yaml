# Deliberate test bug (Iltri specification, section 4.9, fault lef_pin_off_shape).
# Applied by the LEF test to a copy of the committed LEF of the cell named below:
# the pin's first RECT moves along +y as far as the layout's Metal1 of its net
# allows ("edge") and then one more step of the kit's manufacturing grid
# (0.005 um), so one grid step of it lies off its shape. The LEF check, whose
# tolerance is zero, must fail on that pin.
fault: lef_pin_off_shape
cell: iltri_stagectl_x1
patch: {op: move_rect, pin: T, rect: 0, dx: 0, dy: 1, steps: edge+1}
expect: fail
expect_text: "iltri_stagectl_x1.T: RECT"
