# Deliberate test bug: applied by the LEF test to a copy of the committed LEF of
# the cell named below, it keeps only the first 60 % of the text, cutting the file
# inside a block. The LEF check must fail: the file does not parse.
cell: iltri_slg_and2_x1
patch: {op: cut, keep_fraction: 0.6}
expect: fail
expect_text: "does not parse"
