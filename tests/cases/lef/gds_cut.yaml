# Deliberate test bug: applied by the LEF test to a copy of the layout of the cell
# named below, it keeps only the first half of the GDS bytes. LEF generation must
# refuse the layout.
cell: iltri_tap
patch: {op: gds_cut, keep_fraction: 0.5}
expect: fail
expect_text: "does not read"
