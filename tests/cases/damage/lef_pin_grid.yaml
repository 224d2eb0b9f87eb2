# inv_1's pin A RECT one grid step (0.005 um) off its drawn li1 shape in a LEF copy: the
# LEF check against the GDS fails.
damage: lef_pin
cell: viafinger_hd__inv_1
by: [0.005, 0.0]
expect: caught
