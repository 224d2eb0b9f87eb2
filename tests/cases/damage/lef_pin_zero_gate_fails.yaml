# The RECT "moved" by nothing, and the LEF check stubbed to report a difference on every LEF:
# NOT APPLIED, never caught.
damage: lef_pin
cell: viafinger_hd__inv_1
by: [0.0, 0.0]
gate: mismatch
expect: not_applied
