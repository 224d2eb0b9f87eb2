# The output's label (67/5) and pin shapes (67/16) removed: the li1 strap stays, but without a
# pin it is only an obstruction, so the registry pin Y is missing from the LEF.
description: output pin Y removed (label and pin shape)
cell: viafinger_hd__inv_1
mutate: {drop_pin: Y}
expect: "pin Y missing"
