# wirelength 0.45 % above the re-derived one: inside the 0.5 % tolerance
column: ours
figure: wirelength
rel_offset: 0.0045
expect: pass
