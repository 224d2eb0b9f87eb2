# The same two met1 shapes one grid step under met1.space: both decks flag it.
damage: spacing
cell: viafinger_hd__fa_1
layer: met1
by: -0.005
expect: flagged
