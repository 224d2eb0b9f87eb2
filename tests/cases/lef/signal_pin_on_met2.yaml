# Input A's pin shape and label moved from li1 (67/16, 67/5) to met2 (69/16 + drawing 69/20,
# label 69/5). Signal pins must be on li1 only (spec template.pin_layer).
description: signal pin A on met2 instead of li1
cell: viafinger_hd__inv_1
mutate: {pin_to_layer: {pin: A, layer: met2}}
expect: "signal pin A on met2, expected li1 only"
