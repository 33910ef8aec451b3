# Deliberate test bug (fault only_contact_removed, Iltri specification, section
# 4.9) on iltri_slg_and2_x1. Applied by tests/test_lvs.py to a copy of the built
# layout iltri_slg_and2_x1_wrap (the cell between two taps): deletes the one Cont
# cut of the cell iltri_slg_and2_x1 that holds the point `at` (cell coordinates,
# um), the only contact between the BT pin's Metal1 and the BT poly bar (over the
# NF contact of the BT gates), and nothing else (its poly pad and Metal1 landing
# stay): the BT gates float and the pin reaches nothing. The kit's LVS must fail
# the copy.
fault: only_contact_removed
cell: iltri_slg_and2_x1
layer: Cont
at: [3.50, 2.45]
opens: BT          # the input pin whose gates the cut joins
