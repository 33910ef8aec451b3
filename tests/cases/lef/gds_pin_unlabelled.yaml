# Deliberate test bug: applied by the LEF test to a copy of the layout of the cell
# named below, it deletes the Metal1.text label VDD, leaving its Metal1.pin shape
# without a name. LEF generation must refuse the layout.
cell: iltri_tap
patch: {op: gds_drop_label, label: VDD}
expect: fail
expect_text: "carries no label"
