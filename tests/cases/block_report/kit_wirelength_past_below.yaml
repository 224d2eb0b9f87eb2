# wirelength 0.55 % below the re-derived one: past the 0.5 % tolerance (the other side of kit_wirelength_past)
column: kit
figure: wirelength
rel_offset: -0.0055
expect: fail
