# The table times 0.99: 1 % off, inside the bench's 2 % tolerance: accepted (the bench
# agrees with the Liberty well inside its tolerance, so this does not fail).
damage: liberty_delay
cell: viafinger_hd__inv_1
factor: 0.99
expect: not_caught
