# One of two cuts that join the same two shapes of an internal net removed: the net stays
# one, so the damage is reported as not applied.
damage: contact
cell: viafinger_hd__xor2_1
which: one_of_two
expect: not_applied
