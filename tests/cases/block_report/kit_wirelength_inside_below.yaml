# wirelength 0.45 % below the re-derived one: inside the 0.5 % tolerance (the other side of kit_wirelength_inside)
column: kit
figure: wirelength
rel_offset: -0.0045
expect: pass
