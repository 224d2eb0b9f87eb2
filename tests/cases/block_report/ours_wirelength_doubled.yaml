# the ours block's wirelength in reports/block.md times 2: the re-derivation must catch it
column: ours
figure: wirelength
factor: 2.0
expect: fail
