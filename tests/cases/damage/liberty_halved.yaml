# inv_1's worst delay table halved in a tt Liberty copy: the bench rejects it.
damage: liberty_delay
cell: viafinger_hd__inv_1
factor: 0.5
expect: caught
