# Label A kept on 67/5 but its pin shape (67/16) removed: a label alone is not a port
# (the Magic convention), so pin A is missing.
description: label A without a pin shape under it
cell: viafinger_hd__inv_1
mutate: {drop_pin_shape: A}
expect: "pin A missing"
