# worst setup slack at ss 0.0011 ns above the re-derived one: past the 0.001 ns tolerance
column: kit
figure: setup_ss
offset: 0.0011
expect: fail
