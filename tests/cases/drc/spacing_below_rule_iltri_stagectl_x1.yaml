# Deliberate test bug (Iltri specification, section 4.9, fault spacing_below_rule)
# on iltri_stagectl_x1. Applied by the DRC test to a copy of the layout of the cell
# between two taps (iltri_stagectl_x1_wrap): a Metal1 line 0.40 um long and 0.24 um
# wide (so that it meets the Metal1 area rule M1.d and fits in a one-site cell) is
# added above the VSS rail within the cell's own span, one step of the kit's
# manufacturing grid (0.005 um) closer to the rail than the M1.b space, at the first
# place along the rail where no other Metal1 comes within the M1.e space of it. The
# DRC gate must fail this copy, naming M1.b inside its box.
cell: iltri_stagectl_x1
top: iltri_stagectl_x1_wrap
patch: {length_um: 0.4, width_um: 0.24, space_steps: -1}
expect_rules: [M1.b]
