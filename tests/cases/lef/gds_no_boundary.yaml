# Deliberate test bug: applied by the LEF test to a copy of the layout of the cell
# named below, it deletes every prBoundary shape. LEF generation must refuse the
# layout: SIZE comes from the prBoundary.
cell: iltri_tap
patch: {op: gds_drop_layer, layer: prBoundary}
expect: fail
expect_text: "prBoundary"
