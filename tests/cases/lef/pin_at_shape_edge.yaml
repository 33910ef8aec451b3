# Test case, not a bug: the inside side of fault lef_pin_off_shape (Iltri
# specification, section 4.9). Applied by the LEF test to a copy of the committed
# LEF of the cell named below: the pin's first RECT moves along +y exactly as far
# as the layout's Metal1 of its net allows ("edge"), so it still lies on its
# shape. The pin-on-shape check must pass it.
cell: iltri_slg_and2_x1
patch: {op: move_rect, pin: EV, rect: 0, dx: 0, dy: 1, steps: edge}
expect: pass
