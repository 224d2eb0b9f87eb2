# L times 1 (the copy unchanged) against an LVS gate stubbed to fail: NOT APPLIED.
damage: cdl_l
cell: viafinger_hd__ha_1
change: 0.0
gate: mismatch
expect: not_applied
