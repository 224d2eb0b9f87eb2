# slew upper threshold 80 -> 79 %
target: lib:tt
replace: ['slew_upper_threshold_pct_fall : 80;', 'slew_upper_threshold_pct_fall : 79;']
expect: slew_upper_threshold_pct_fall
