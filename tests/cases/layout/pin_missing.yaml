# Deliberate test bug: the QF pin statement is deleted. Applied by
# tests/test_layout.py to a copy of the stick file named below; the layout step
# must refuse a cell whose pins differ from the PORTS of its .py.
file: cells/iltri_slg_and2_x1/iltri_slg_and2_x1.stick
find: "pin QF 7.92,t5 v\n"
replace: ""
expect: differ from PORTS
