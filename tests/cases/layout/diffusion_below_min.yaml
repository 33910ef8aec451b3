# Deliberate test bug: the contacted XF diffusion of the network written one
# grid step (0.005 um) shorter than 2 Cnt.f + Cnt.a. Applied by
# tests/test_layout.py to a copy of the stick file named below; the compiler
# must refuse it.
file: cells/iltri_slg_and2_x1/iltri_slg_and2_x1.stick
find: "XF:0.67@t4"
replace: "XF:0.375@t4"
expect: below the rule minimum
