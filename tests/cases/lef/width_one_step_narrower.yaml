# The outline (236/0) one grid step (0.005 um) narrower than 3 unithd sites: 1.375 is not a
# multiple of 0.46. Just past the limit on the other side; the LEF check must refuse it.
description: outline 0.005 um narrower than a whole number of sites
cell: viafinger_hd__inv_1
mutate: {outline_grow: -0.005}
expect: "not a multiple of the unithd site width"
