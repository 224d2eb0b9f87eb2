# worst hold slack at ff 0.0009 ns above the re-derived one: inside the 0.001 ns tolerance (the other side of kit_hold_ff_inside)
column: kit
figure: hold_ff
offset: 0.0009
expect: pass
