# The RECT "moved" by nothing: still on its shape, not applied (and the check passes).
damage: lef_pin
cell: viafinger_hd__inv_1
by: [0.0, 0.0]
expect: not_applied
