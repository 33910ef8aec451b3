# Deliberate test bug: a misspelt keyword. Applied by tests/test_layout.py to a
# copy of the stick file named below; the compiler must refuse the line.
file: cells/iltri_slg_and2_x1/iltri_slg_and2_x1.stick
find: "poly S2.25 P2.7\n"
replace: "polly S2.25 P2.7\n"
expect: unknown statement
