# Test case, not a bug: the base the DRC cases patch. Two parallel Metal1
# lines, each exactly the kit's minimum Metal1 width (rule M1.a), exactly the
# minimum Metal1 space (rule M1.b) apart, 2 um long; the values come from the
# project's rule table. The DRC gate must pass it: the limit is met exactly.
top: m1_pair
length_um: 2.0
patch: {}
expect_rules: []
