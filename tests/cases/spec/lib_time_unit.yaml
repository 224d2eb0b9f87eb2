# time unit 1ns -> 1ps
target: lib:tt
replace: ['time_unit : "1ns";', 'time_unit : "1ps";']
expect: time_unit
