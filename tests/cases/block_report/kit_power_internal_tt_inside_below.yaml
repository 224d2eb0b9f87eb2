# internal power at tt 0.045 % below the re-derived one: inside the 0.05 % tolerance (the other side of kit_power_internal_tt_inside)
column: kit
figure: power_internal_tt
rel_offset: -0.00045
expect: pass
