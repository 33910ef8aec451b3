# Deliberate test bug (fault only_contact_removed, Iltri specification, section
# 4.9) on iltri_slg_facarry_x1. Applied by tests/test_lvs.py to a copy of the built
# layout iltri_slg_facarry_x1_wrap (the cell between two taps): deletes the one Cont
# cut of the cell iltri_slg_facarry_x1 that holds the point `at` (cell coordinates,
# um), the only contact between the BF pin's Metal1 and the BF poly bar (under the
# NMOS row, from the BF gate of strip L to the gate of the vertical strip B00), and
# nothing else (its poly pad and Metal1 stay): both BF gates float and the pin
# reaches nothing. The kit's LVS must fail the copy.
fault: only_contact_removed
cell: iltri_slg_facarry_x1
layer: Cont
at: [5.52, 0.855]
opens: BF          # the input pin whose gates the cut joins
