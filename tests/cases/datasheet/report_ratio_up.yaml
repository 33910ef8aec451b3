# Deliberate test bug: a copy of a ratio report with one ratio raised by one
# unit of its last printed digit; the report check must catch it.
check: report
op: {shift_ratio: {quantity: "delay (ps)", edge: fall, units: 1}}
