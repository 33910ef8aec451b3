# Deliberate test bug: a copy of a ratio report with one ratio lowered by one
# unit of its last printed digit; the report check must catch it.
check: report
op: {shift_ratio: {quantity: "energy (fJ)", edge: rise, units: -1}}
