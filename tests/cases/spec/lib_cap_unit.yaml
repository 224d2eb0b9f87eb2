# capacitive load unit pf -> ff
target: lib:tt
replace: ['capacitive_load_unit (1, "pf");', 'capacitive_load_unit (1, "ff");']
expect: capacitive_load_unit
