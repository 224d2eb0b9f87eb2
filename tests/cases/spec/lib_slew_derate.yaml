# slew derate 1 -> 0.99
target: lib:tt
replace: ['slew_derate_from_library : 1;', 'slew_derate_from_library : 0.99;']
expect: slew_derate_from_library
