# the kit block's cell_area in reports/block.md times 2: the re-derivation must catch it
column: kit
figure: cell_area
factor: 2.0
expect: fail
