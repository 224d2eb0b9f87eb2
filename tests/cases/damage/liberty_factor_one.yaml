# The table times 1: nothing changed, not applied.
damage: liberty_delay
cell: viafinger_hd__inv_1
factor: 1.0
expect: not_applied
