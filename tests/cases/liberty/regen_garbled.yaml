# Deliberate test bug: a committed copy cut short and with a brace replaced;
# the regeneration check must fail on it (a file it cannot read is no pass).
check: regen
op: {garble: {cut_fraction: 0.6, replace: ["{", "<"]}}
