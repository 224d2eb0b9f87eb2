# the kit block's setup_ss in reports/block.md times 2: the re-derivation must catch it
column: kit
figure: setup_ss
factor: 2.0
expect: fail
