# Deliberate test bug (the width side of fault spacing_below_rule, Iltri
# specification, section 4.9). Applied by the DRC test to a copy of the at-rule
# pattern: the top edge of the upper line moves down by one grid step of the
# kit's manufacturing grid, so that line is one step narrower than M1.a while
# the space stays at M1.b. The DRC gate must fail, naming M1.a.
top: m1_pair
length_um: 2.0
patch: {line: upper, y1_steps: -1}
expect_rules: [M1.a]
