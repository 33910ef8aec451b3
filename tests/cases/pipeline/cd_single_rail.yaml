# Deliberate test bug (the damage catalogue's cd_single_rail, Iltri
# specification, section 4.9): the completion detector wired to one rail,
# every device gate on XF moved to XT (as a cell whose schematic and layout
# both wire it so would be; XF is then a pin with nothing on it).
# tests/test_pipeline.py applies it to a copy of the detector's extracted
# netlist and the pipeline check must fail on it.
fault: cd_single_rail
cell: iltri_cd_x1
gate_from: XF
gate_to: XT
