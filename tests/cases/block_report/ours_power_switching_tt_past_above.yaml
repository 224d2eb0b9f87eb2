# switching power at tt 0.055 % above the re-derived one: past the 0.05 % tolerance (the other side of ours_power_switching_tt_past)
column: ours
figure: power_switching_tt
rel_offset: 0.00055
expect: fail
