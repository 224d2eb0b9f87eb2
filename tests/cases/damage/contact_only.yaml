# xor2_1's internal net's only cut between two of its layers removed (found from the
# layout's connectivity): the net splits and LVS against the hand CDL fails.
damage: contact
cell: viafinger_hd__xor2_1
which: only
expect: caught
