# Deliberate test bug: the stick file names another cell. Applied by
# tests/test_layout.py to a copy of the stick file named below; the layout step
# must refuse it.
file: cells/iltri_slg_and2_x1/iltri_slg_and2_x1.stick
find: "cell iltri_slg_and2_x1 sites 17"
replace: "cell iltri_slg_and2_x2 sites 17"
expect: names cell
