# worst setup slack at ss 0.0009 ns above the re-derived one: inside the 0.001 ns tolerance
column: ours
figure: setup_ss
offset: 0.0009
expect: pass
