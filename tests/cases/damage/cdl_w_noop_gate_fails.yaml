# W times 1: the copy equals the hand CDL.  The test stubs the LVS gate to fail on everything;
# the outcome must be NOT APPLIED, never caught.
damage: cdl_w
cell: viafinger_hd__inv_1
change: 0.0
gate: mismatch
expect: not_applied
