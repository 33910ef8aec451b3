# Test case, not a bug: the at-rule side of fault spacing_below_rule on a built
# cell. Applied by the DRC test to a copy of the layout of the cell between two
# taps: the same added Metal1 line as in the below-rule case of this cell, but
# exactly the M1.b space from the VSS rail. The DRC gate must pass it (zero
# items inside its box), in the same kit run as the damaged copies.
cell: iltri_slg_and2_x1
top: iltri_slg_and2_x1_wrap
patch: {length_um: 0.4, width_um: 0.24, space_steps: 0}
expect_rules: []
