# Deliberate test bug (fault cd_single_rail, Iltri specification, section 4.9) on
# iltri_cd_x1: the detector reads one rail only, S = !XT, in both the schematic and
# the layout, so that LVS of the copy matches its own CDL and only the function
# check (S must stay high while XF is low) can catch it. tests/test_cd.py applies
# the two patches below to copies of the cell's stick diagram and CDL, builds and
# extracts the copy with the project's own code, checks that the kit's LVS matches
# it, and runs the functional check of iltri/func.py on it at each corner, which
# must fail on S; the unpatched cell must pass the same check.
fault: cd_single_rail
cell: iltri_cd_x1
patches:
  stick: tests/cases/func/cd_single_rail-iltri_cd_x1.stick.patch
  cdl: tests/cases/func/cd_single_rail-iltri_cd_x1.cdl.patch
expect_fail: "step 2 S: ngspice 0, Verilog 1"
