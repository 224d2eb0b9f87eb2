# input threshold 50 -> 51 %
target: lib:tt
replace: ['input_threshold_pct_rise : 50;', 'input_threshold_pct_rise : 51;']
expect: input_threshold_pct_rise
