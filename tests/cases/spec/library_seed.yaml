# the block's seed one off
target: library
set: {block.or_seed: 43}
expect: block.or_seed
