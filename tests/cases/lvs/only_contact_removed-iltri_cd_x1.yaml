# Deliberate test bug (fault only_contact_removed, Iltri specification, section
# 4.9) on iltri_cd_x1. Applied by tests/test_lvs.py to a copy of the built layout
# iltri_cd_x1_wrap (the cell between two taps): deletes the one Cont cut of the
# cell iltri_cd_x1 that holds the point `at` (cell coordinates, um), the only
# contact between the XF pin's Metal1 and the poly of the XF gates, and nothing
# else (its poly pad and Metal1 landing stay): those gates float and the pin
# reaches nothing. The kit's LVS must fail the copy.
fault: only_contact_removed
cell: iltri_cd_x1
layer: Cont
at: [0.62, 2.52]
opens: XF         # the input pin whose gates the cut joins
