# the ours block's hold_ff in reports/block.md times 2: the re-derivation must catch it
column: ours
figure: hold_ff
factor: 2.0
expect: fail
