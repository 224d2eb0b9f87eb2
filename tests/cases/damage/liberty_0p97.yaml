# The table times 0.97: 3 % off, past the bench's 2 % delay tolerance: rejected.
damage: liberty_delay
cell: viafinger_hd__inv_1
factor: 0.97
expect: caught
