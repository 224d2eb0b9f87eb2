# A spacing "damage" whose drawing step draws nothing: the gap reads back as drawn, not
# rule - 0.005, so it is reported as not applied (never as caught).
damage: spacing
cell: viafinger_hd__inv_1
layer: li
noop: true
expect: not_applied
