# Deliberate test bug: the first statement of the tap's stick file is garbled.
# Applied by tests/test_layout.py to a copy of the stick file named below; the
# compiler must refuse it.
file: cells/iltri_tap/iltri_tap.stick
find: "cell iltri_tap sites 1\n"
replace: "c#ll iltri_tap sites 1\n"
expect: unknown statement
