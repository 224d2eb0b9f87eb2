# wirelength 0.55 % above the re-derived one: past the 0.5 % tolerance
column: kit
figure: wirelength
rel_offset: 0.0055
expect: fail
