# internal power at tt 0.055 % above the re-derived one: past the 0.05 % tolerance (the other side of kit_power_internal_tt_past)
column: kit
figure: power_internal_tt
rel_offset: 0.00055
expect: fail
