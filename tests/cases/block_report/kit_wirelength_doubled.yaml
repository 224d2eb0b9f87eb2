# the kit block's wirelength in reports/block.md times 2: the re-derivation must catch it
column: kit
figure: wirelength
factor: 2.0
expect: fail
