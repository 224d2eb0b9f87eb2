# the comparison loads in the other order
target: library
set: {characterization.compare_loads: [0.020, 0.005]}
expect: characterization.compare_loads
