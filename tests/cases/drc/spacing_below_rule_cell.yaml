# Deliberate test bug (Iltri specification, section 4.9, fault spacing_below_rule)
# on a built cell. Applied by the DRC test to a copy of the layout of the cell
# between two taps: a Metal1 line of the M1.a width is added above the VSS rail,
# one step of the kit's manufacturing grid (0.005 um) closer to the rail than
# the M1.b space, at the first place along the rail where no other Metal1 comes
# within the M1.e space of it. The DRC gate must fail, naming M1.b.
top: iltri_slg_and2_x1_wrap
patch: {length_um: 0.6, space_steps: -1}
expect_rules: [M1.b]
