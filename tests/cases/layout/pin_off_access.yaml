# Deliberate test bug: the AT pin moves one grid step off its Metal2 track.
# Applied by tests/test_layout.py to a copy of the stick file named below; the
# compiler must refuse a pin that no Via1 on the Metal2 grid can reach.
file: cells/iltri_slg_and2_x1/iltri_slg_and2_x1.stick
find: "pin AT 3.12,t2\n"
replace: "pin AT 3.125,t2\n"
expect: not on a Metal1/Metal2 track crossing
