# a Tcl variable: not a literal value the test can compare
target: sdc
replace: ["create_clock -name core_clock -period 5.0 ", "set p 5.0\ncreate_clock -name core_clock -period $p "]
expect: unparsed
