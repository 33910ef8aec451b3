# Deliberate test bug: a copy of a ratio report with the rise and fall labels
# of the delay rows swapped (figures kept); the report check must catch it.
check: report
op: {swap_edges: "delay (ps)"}
