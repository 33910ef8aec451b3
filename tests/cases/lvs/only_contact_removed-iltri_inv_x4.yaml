# Deliberate test bug (fault only_contact_removed, Iltri specification, section
# 4.9) on iltri_inv_x4. Applied by tests/test_lvs.py to a copy of the built layout
# iltri_inv_x4_wrap (the cell between two taps): deletes the one Cont cut of the
# cell iltri_inv_x4 that holds the point `at` (cell coordinates, um), the only
# contact between the A pin's Metal1 and the gates' poly bar, and nothing else
# (its poly pad and Metal1 landing stay): the four gates float and the pin reaches
# nothing. The kit's LVS must fail the copy.
fault: only_contact_removed
cell: iltri_inv_x4
layer: Cont
at: [0.72, 2.94]
opens: A          # the input pin whose gates the cut joins
