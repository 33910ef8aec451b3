# Deliberate test bug: a poly contact statement loses its height. Applied by
# tests/test_layout.py to a copy of the stick file named below; the compiler
# must refuse it with the line number of that statement.
file: cells/iltri_slg_and2_x1/iltri_slg_and2_x1.stick
find: "pcont S2.13 t1\n"
replace: "pcont S2.13\n"
expect: "expected 'pcont GATE Y"
