# internal power at tt 0.045 % above the re-derived one: inside the 0.05 % tolerance
column: ours
figure: power_internal_tt
rel_offset: 0.00045
expect: pass
