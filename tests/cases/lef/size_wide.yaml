# Deliberate test bug: applied by the LEF test to a copy of the committed LEF of
# the cell named below, it makes the SIZE one step of the kit's manufacturing grid
# (0.005 um) wider than the layout's prBoundary. The LEF check must fail on SIZE.
cell: iltri_slg_and2_x1
patch: {op: size, dx_steps: 1}
expect: fail
expect_text: "SIZE"
