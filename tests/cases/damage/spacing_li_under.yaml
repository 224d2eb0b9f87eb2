# The same two li1 shapes one grid step (0.005 um) under li.space: both decks flag it.
damage: spacing
cell: viafinger_hd__inv_1
layer: li
by: -0.005
expect: flagged
