# Deliberate test bug (fault only_contact_removed, Iltri specification, section
# 4.9) on iltri_stagectl_x1. Applied by tests/test_lvs.py to a copy of the built
# layout iltri_stagectl_x1_wrap (the cell between two taps): deletes the one Cont
# cut of the cell iltri_stagectl_x1 that holds the point `at` (cell coordinates,
# um), the only contact between the S pin's Metal1 and the S poly bar (under the
# NMOS row, from the gate of MNE/MPE to the gate of MN1/MP1), and nothing else
# (its poly pad and Metal1 stay): all four S gates float and the pin reaches
# nothing. The kit's LVS must fail the copy.
fault: only_contact_removed
cell: iltri_stagectl_x1
layer: Cont
at: [1.68, 0.84]
opens: S           # the input pin whose gates the cut joins
