# Deliberate test bug: the strip of the network starts 3 nm off the kit's 0.005 um
# grid. Applied by tests/test_layout.py to a copy of the stick file named below;
# the compiler must refuse it, naming the line.
file: cells/iltri_slg_and2_x1/iltri_slg_and2_x1.stick
find: "strip S2 nmos x=1.65 "
replace: "strip S2 nmos x=1.653 "
expect: off the 0.005 um grid
