# Deliberate test bug (fault only_contact_removed, Iltri specification, section
# 4.9) on iltri_buf_x2. Applied by tests/test_lvs.py to a copy of the built layout
# iltri_buf_x2_wrap (the cell between two taps): deletes the one Cont cut of the
# cell iltri_buf_x2 that holds the point `at` (cell coordinates, um), the only
# contact between the A pin's Metal1 and the poly of the first stage's gates, and
# nothing else (its poly pad and Metal1 landing stay): those gates float and the
# pin reaches nothing. The kit's LVS must fail the copy.
fault: only_contact_removed
cell: iltri_buf_x2
layer: Cont
at: [0.775, 2.52]
opens: A          # the input pin whose gates the cut joins
