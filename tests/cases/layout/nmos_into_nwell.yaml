# Deliberate test bug: the strip of the network is raised by one grid step (0.005 um),
# so that its N+ Activ comes closer to the NWell than NW.d. Applied by
# tests/test_layout.py to a copy of the stick file named below; the compiler
# must refuse it.
file: cells/iltri_slg_and2_x1/iltri_slg_and2_x1.stick
find: "strip S2 nmos x=1.65 y0=1.47 "
replace: "strip S2 nmos x=1.65 y0=1.475 "
expect: within NW.d of it
