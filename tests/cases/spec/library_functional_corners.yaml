# the functional check on tt alone (spec: tt and ss)
target: library
set: {corners.functional_check: [tt]}
expect: corners.functional_check
