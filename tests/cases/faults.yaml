# The damage catalogue (Iltri specification, section 4.9): each fault of the
# specification applied in CI, as a patch to a copy, with the test that applies
# it and the check that must catch it. Faults of the specification missing here
# are printed on the unmet list.
faults: []
