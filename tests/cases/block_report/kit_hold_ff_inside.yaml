# worst hold slack at ff 0.0009 ns below the re-derived one: inside the 0.001 ns tolerance
column: kit
figure: hold_ff
offset: -0.0009
expect: pass
