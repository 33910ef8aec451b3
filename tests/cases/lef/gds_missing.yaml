# Deliberate test bug: the LEF test points LEF generation at a copy of the layout
# of the cell named below that was never written (the input removed). LEF
# generation must refuse, naming the missing layout.
cell: iltri_tap
patch: {op: gds_remove}
expect: fail
expect_text: "layout missing"
