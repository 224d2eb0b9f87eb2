# the kit block's power_leakage_tt in reports/block.md times 2: the re-derivation must catch it
column: kit
figure: power_leakage_tt
factor: 2.0
expect: fail
