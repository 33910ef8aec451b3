# Deliberate test bug (Iltri specification, section 4.9, fault spacing_below_rule).
# Applied by the DRC test to a copy of the at-rule pattern (two Metal1 lines at
# the M1.a width and the M1.b space): the upper line moves down by one grid step
# of the kit's manufacturing grid (0.005 um), so the Metal1 space is one step
# below M1.b. The DRC gate must fail, naming M1.b.
top: m1_pair
length_um: 2.0
patch: {line: upper, y0_steps: -1, y1_steps: -1}
expect_rules: [M1.b]
