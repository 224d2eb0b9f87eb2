# worst hold slack at ff 0.0011 ns above the re-derived one: past the 0.001 ns tolerance (the other side of ours_hold_ff_past)
column: ours
figure: hold_ff
offset: 0.0011
expect: fail
