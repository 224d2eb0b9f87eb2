# The slot found for maj3_1 but never cut: the wire is still there, not applied.
damage: cut
cell: viafinger_hd__maj3_1
noop: true
expect: not_applied
