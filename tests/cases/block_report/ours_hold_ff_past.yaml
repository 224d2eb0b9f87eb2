# worst hold slack at ff 0.0011 ns below the re-derived one: past the 0.001 ns tolerance
column: ours
figure: hold_ff
offset: -0.0011
expect: fail
