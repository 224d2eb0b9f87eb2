# OR_SEED 42 -> 43
target: config
replace: ['OR_SEED = 42', 'OR_SEED = 43']
expect: or_seed
