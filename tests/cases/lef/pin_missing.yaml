# Deliberate test bug: applied by the LEF test to a copy of the committed LEF of
# the cell named below, it deletes the whole PIN block of one port. The LEF check
# (pins named = the cell's ports) must fail.
cell: iltri_slg_and2_x1
patch: {op: drop_pin, pin: XT}
expect: fail
expect_text: "missing ['XT']"
