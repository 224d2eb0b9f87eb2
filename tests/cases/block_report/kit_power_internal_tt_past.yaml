# internal power at tt 0.055 % below the re-derived one: past the 0.05 % tolerance
column: kit
figure: power_internal_tt
rel_offset: -0.00055
expect: fail
