# Deliberate test bug: a copy of the Liberty file with one internal energy
# table negated (the sign of an energy drawn from VDD alone on an output fall);
# the check that every internal_power value is at least 0 must catch it.
check: energy_sign
target: {cell: iltri_inv_x1, pin: Y, group: internal_power, related: A, when: null, table: fall_power}
op: {scale: -1}
