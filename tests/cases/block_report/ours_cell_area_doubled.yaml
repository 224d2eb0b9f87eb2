# the ours block's cell_area in reports/block.md times 2: the re-derivation must catch it
column: ours
figure: cell_area
factor: 2.0
expect: fail
