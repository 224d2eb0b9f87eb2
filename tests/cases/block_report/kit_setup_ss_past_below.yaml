# worst setup slack at ss 0.0011 ns below the re-derived one: past the 0.001 ns tolerance (the other side of kit_setup_ss_past)
column: kit
figure: setup_ss
offset: -0.0011
expect: fail
